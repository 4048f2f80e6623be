"""Flat xschem schematics for the leaf cells, with a lab_pin on every device pin and no wires."""

# usage
#   sheet = Sheet("volcas_bias", "bias mirror, vbp and vtcm with power-down")
#   sheet.port("iopin", "ibias")                   once per port, in .subckt order
#   sheet.group("mirror")                          new row under a heading
#   sheet.mos("M1", "nfet_01v8", d, g, s, b, w, l, "why this size", nf=1, mult=1)
#   sheet.mim("C1", top, bottom, w, l, "why", mf=1)
#   sheet.cap("C2", plus, minus, "5f", "estimate: wire load")
#   sheet.res("R1", "res_high_po_0p35", plus, minus, body, l, "why", mult=1)
#   sheet.inv(tag, a, y), sheet.nand(tag, [a, b], y), sheet.nor(tag, [a, b], y)
#   sheet.save()                                   cells/<cell>.sch, or the path in argv[1]
# A name of None takes the next free M, C or R number.

import sys
import textwrap
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]

MOS_PINS = {
    "n": {"d": (20, -30), "g": (-20, 0), "s": (20, 30), "b": (20, 0)},
    "p": {"s": (20, -30), "g": (-20, 0), "d": (20, 30), "b": (20, 0)},
}
MOS_JUNCTIONS = (
    "ad=\"'int((nf+1)/2) * W/nf * 0.29'\"\n"
    "pd=\"'2*int((nf+1)/2) * (W/nf + 0.29)'\"\n"
    "as=\"'int((nf+2)/2) * W/nf * 0.29'\"\n"
    "ps=\"'2*int((nf+2)/2) * (W/nf + 0.29)'\"\n"
    "nrd=\"'0.29 / W'\" nrs=\"'0.29 / W'\"\n"
    "sa=0 sb=0 sd=0"
)

# svt pfet at L = 0.15 leaks about 50 nA/um at ff and 85 C, hvt about 0.1 nA/um
LOGIC_P = "pfet_01v8_hvt"
LOGIC_N = "nfet_01v8"


def escape(text):
    return text.replace("{", "\\{").replace("}", "\\}")


def wrap(text, width):
    return textwrap.fill(text, width, break_long_words=False, break_on_hyphens=False)


class Sheet:
    def __init__(self, cell, title, columns=8, dx=380, dy=300, vdd="vdda", vss="vss"):
        self.cell = cell
        self.title = title
        self.columns = columns
        self.dx, self.dy = dx, dy
        self.vdd, self.vss = vdd, vss
        self.ports = []
        self.lines = []
        self.names = set()
        self.slot = 0
        self.labels = 0

    # placement
    def place(self):
        column, row = self.slot % self.columns, self.slot // self.columns
        self.slot += 1
        return 200 + column * self.dx, 200 + row * self.dy

    def group(self, heading, remark=""):
        if self.slot % self.columns:
            self.slot += self.columns - self.slot % self.columns
        y = 200 + (self.slot // self.columns) * self.dy
        self.text(150, y - 140, heading, size=0.4)
        if remark:
            self.text(150, y - 95, wrap(remark, 100), size=0.2)

    def text(self, x, y, words, size=0.2):
        self.lines.append(f"T {{{escape(words)}}} {x} {y} 0 0 {size} {size} {{}}")

    def reason(self, x, y, why):
        self.text(x - 60, y + 45, wrap(why, 42), size=0.15)

    def label(self, x, y, net, right=True):
        self.labels += 1
        self.lines.append(f"C {{devices/lab_pin.sym}} {x} {y} 0 {int(right)} "
                          f"{{name=l{self.labels} sig_type=std_logic lab={net}}}")

    # xschem quietly renames a duplicate instance, so a clash is raised here instead
    def claim(self, name, prefix):
        if name is None:
            number = 1
            while f"{prefix}{number}" in self.names:
                number += 1
            name = f"{prefix}{number}"
        if name in self.names:
            raise ValueError(f"{self.cell}: instance {name} placed twice")
        self.names.add(name)
        return name

    # ports
    def port(self, kind, net):
        self.ports.append((kind, net))

    # devices
    def mos(self, name, model, d, g, s, b, w, l, why, nf=1, mult=1):
        name = self.claim(name, "M")
        x, y = self.place()
        self.lines.append(f"C {{sky130_fd_pr/{model}.sym}} {x} {y} 0 0 {{name={name}\nL={l}\nW={w}\nnf={nf}\n"
                          f"mult={mult}\n{MOS_JUNCTIONS}\nmodel={model}\nspiceprefix=X}}")
        nets = {"d": d, "g": g, "s": s, "b": b}
        for pin, (dx, dy) in MOS_PINS[model[0]].items():
            self.label(x + dx, y + dy, nets[pin], right=pin != "g")
        self.reason(x, y, why)
        return name

    def mim(self, name, top, bottom, w, l, why, mf=1):
        name = self.claim(name, "C")
        x, y = self.place()
        self.lines.append(f"C {{sky130_fd_pr/cap_mim_m3_1.sym}} {x} {y} 0 0 "
                          f"{{name={name} model=cap_mim_m3_1 W={w} L={l} MF={mf} spiceprefix=X}}")
        self.label(x, y - 30, top)
        self.label(x, y + 30, bottom)
        self.reason(x, y, why)
        return name

    def cap(self, name, plus, minus, value, why):
        name = self.claim(name, "C")
        x, y = self.place()
        self.lines.append(f"C {{devices/capa.sym}} {x} {y} 0 0 {{name={name} m=1 value={value}}}")
        self.label(x, y - 30, plus)
        self.label(x, y + 30, minus)
        self.reason(x, y, why)
        return name

    def res(self, name, model, plus, minus, body, l, why, mult=1):
        name = self.claim(name, "R")
        x, y = self.place()
        self.lines.append(f"C {{sky130_fd_pr/{model}.sym}} {x} {y} 0 0 "
                          f"{{name={name}\nL={l}\nmodel={model}\nspiceprefix=X\nmult={mult}}}")
        self.label(x, y - 30, plus)
        self.label(x, y + 30, minus)
        self.label(x - 20, y, body, right=False)
        self.reason(x, y, why)
        return name

    # static CMOS gates, named MP<tag>, MN<tag> with _1, _2 per input
    def inv(self, tag, a, y, why="logic, small load", wn=0.42, wp=0.84, ln=0.15, lp=0.15, pmodel=LOGIC_P):
        self.mos(f"MP{tag}", pmodel, y, a, self.vdd, self.vdd, wp, lp, why)
        self.mos(f"MN{tag}", LOGIC_N, y, a, self.vss, self.vss, wn, ln, why)

    def nand(self, tag, inputs, y, why="logic, small load", wn=0.84, wp=0.84, ln=0.15, lp=0.15, pmodel=LOGIC_P):
        stack = "pair" if len(inputs) == 2 else "stack"
        for k, a in enumerate(inputs):
            self.mos(f"MP{tag}_{k + 1}", pmodel, y, a, self.vdd, self.vdd, wp, lp, why)
        top = y
        for k, a in enumerate(inputs):
            bottom = self.vss if k == len(inputs) - 1 else f"{y}_m{k or ''}"
            self.mos(f"MN{tag}_{k + 1}", LOGIC_N, top, a, bottom, self.vss, wn, ln, f"{why}, series {stack}")
            top = bottom

    def nor(self, tag, inputs, y, why="logic, small load", wn=0.42, wp=None, ln=0.15, lp=0.15, pmodel=LOGIC_P):
        wp = wp or round(0.84 * len(inputs), 2)
        top = self.vdd
        for k, a in enumerate(inputs):
            bottom = y if k == len(inputs) - 1 else f"{y}_s{k}"
            self.mos(f"MP{tag}_{k + 1}", pmodel, bottom, a, top, self.vdd, wp, lp, f"{why}, series stack")
            top = bottom
        for k, a in enumerate(inputs):
            self.mos(f"MN{tag}_{k + 1}", LOGIC_N, y, a, self.vss, self.vss, wn, ln, why)

    # output
    def render(self):
        head = ["v {xschem version=3.4.5 file_version=1.2}", "G {}", "K {}", "V {}", "S {}", "E {}"]
        title = f"{self.cell}: {self.title}\nGenerated by cells/gen/{self.cell}.py. Edit the script and rerun it, not this file."
        head.append(f"T {{{escape(title)}}} -260 -60 0 0 0.4 0.4 {{}}")
        for k, (kind, net) in enumerate(self.ports):
            head.append(f"C {{devices/{kind}.sym}} -200 {200 + 40 * k} 0 0 {{name=p{k + 1} lab={net}}}")
        return "\n".join(head + self.lines) + "\n"

    def save(self, argv=None):
        argv = sys.argv if argv is None else argv
        path = Path(argv[1]) if len(argv) > 1 else ROOT / "cells" / f"{self.cell}.sch"
        path.write_text(self.render())
