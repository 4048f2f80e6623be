import os
import sys

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "..", "scripts"))
import pd_nodes  # noqa: E402

PINS = {"vdda": 1.89, "vddd": 1.89, "vref": 1.5, "vinp": 0.9, "vinn": 0.6, "ibias": 1.889}


def write_raw(path, nodes, points=2):
    names = ["time", *nodes]
    lines = ["Title: test", "Plotname: Transient Analysis", "Flags: real",
             f"No. Variables: {len(names)}", f"No. Points: {points}", "Variables:"]
    lines += [f"\t{index}\t{name}\tvoltage" for index, name in enumerate(names)]
    lines.append("Values:")
    for point in range(points):
        lines.append(f" {point}\t{point * 1e-9:e}")
        lines += [f"\t{value:e}" for value in nodes.values()]
    path.write_text("\n".join(lines) + "\n")


NETLIST = """* test cells
.subckt cell in out vdd vss
XM1 out in mid vss sky130_fd_pr__nfet_01v8 L=0.15 W=1 ad='int((nf+1)/2) * W/nf * 0.29'
XM2 mid in vss vss sky130_fd_pr__nfet_01v8 L=0.15
+ W=1
XC1 out bottom sky130_fd_pr__cap_mim_m3_1 W=2 L=2 MF=1 m=1
C1 bottom vss 1f
.ends
"""
DECK = """* test deck
.subckt macro a b vdda vss
xa a b vdda vss cell
xg b gate vdda vss cell
.ends
xdut vinp vinn vdda 0 macro
"""


def netlist(tmp_path):
    (tmp_path / "cells.spice").write_text(NETLIST)
    (tmp_path / "run.sp").write_text(DECK)
    return ["--netlist", str(tmp_path / "cells.spice"), str(tmp_path / "run.sp")]


def run(path, capsys):
    status = pd_nodes.main(["--raw", str(path)] + netlist(path.parent))
    output = capsys.readouterr()
    figures = [line for line in output.out.splitlines() if " = " in line]
    return status, figures, output.err


def test_counts_a_node_between_rails(tmp_path, capsys):
    nodes = dict(PINS)
    # gate is the input of xg, at vinp; xa.mid is a stack node and may float;
    # xg.bottom is a capacitor plate away from every level
    nodes.update({"xdut.gate": 0.905, "xdut.xa.mid": 0.7, "xdut.xa.bottom": 1.499,
                  "xdut.xg.mid": 0.0, "xdut.xg.bottom": 0.41, "i(vvdda)": 0.4})
    write_raw(tmp_path / "pd.raw", nodes)
    status, figures, output = run(tmp_path / "pd.raw", capsys)
    assert status == 0
    assert figures == ["floating_nodes = 1"]


def test_missing_pin(tmp_path, capsys):
    nodes = {name: value for name, value in PINS.items() if name != "vref"}
    nodes["xdut.gate"] = 0.0
    write_raw(tmp_path / "pd.raw", nodes)
    status, figures, error = run(tmp_path / "pd.raw", capsys)
    assert status == 1 and not figures
    assert "lacks the pins vref" in error


def test_truncated_raw(tmp_path, capsys):
    nodes = dict(PINS)
    nodes["xdut.gate"] = 0.0
    write_raw(tmp_path / "pd.raw", nodes)
    text = (tmp_path / "pd.raw").read_text().splitlines()
    (tmp_path / "pd.raw").write_text("\n".join(text[:-2]) + "\n")
    status, figures, error = run(tmp_path / "pd.raw", capsys)
    assert status == 1 and not figures
    assert "not a whole number of points" in error


def test_not_a_raw_file(tmp_path, capsys):
    (tmp_path / "pd.raw").write_text("garbage\n")
    status, figures, error = run(tmp_path / "pd.raw", capsys)
    assert status == 1 and "not an ASCII raw file" in error


def test_no_macro_nodes(tmp_path, capsys):
    write_raw(tmp_path / "pd.raw", dict(PINS))
    status, figures, error = run(tmp_path / "pd.raw", capsys)
    assert status == 1 and "no node inside xdut" in error


def test_missing_netlist(tmp_path, capsys):
    nodes = dict(PINS)
    nodes["xdut.gate"] = 0.0
    write_raw(tmp_path / "pd.raw", nodes)
    status = pd_nodes.main(["--raw", str(tmp_path / "pd.raw")] + netlist(tmp_path)[:2] +
                           [str(tmp_path / "missing.sp")])
    assert status == 1
    assert "cannot read" in capsys.readouterr().err


def test_unknown_subcircuit(tmp_path, capsys):
    nodes = dict(PINS)
    nodes["xdut.gate"] = 0.0
    write_raw(tmp_path / "pd.raw", nodes)
    arguments = netlist(tmp_path)
    (tmp_path / "run.sp").write_text(DECK.replace("macro\n", "other\n"))
    status = pd_nodes.main(["--raw", str(tmp_path / "pd.raw")] + arguments)
    assert status == 1
    assert "instance of other, which is not in the netlist" in capsys.readouterr().err


def test_wire_load_marks_no_node(tmp_path, capsys):
    # an extracted wire capacitor on the stack node leaves it free to float
    (tmp_path / "cells.spice").write_text(NETLIST.replace("C1 bottom vss 1f", "C1 bottom vss 1f\nCw1 mid vss 0.3f"))
    (tmp_path / "run.sp").write_text(DECK)
    nodes = dict(PINS)
    nodes.update({"xdut.gate": 0.905, "xdut.xa.mid": 0.7, "xdut.xa.bottom": 1.499,
                  "xdut.xg.mid": 0.0, "xdut.xg.bottom": 0.41, "i(vvdda)": 0.4})
    write_raw(tmp_path / "pd.raw", nodes)
    status = pd_nodes.main(["--raw", str(tmp_path / "pd.raw"), "--netlist", str(tmp_path / "cells.spice"),
                            str(tmp_path / "run.sp")])
    figures = [line for line in capsys.readouterr().out.splitlines() if " = " in line]
    assert status == 0
    assert figures == ["floating_nodes = 1"]
