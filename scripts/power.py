#!/usr/bin/env python3
"""Active power at 2 MS/s: the analog pins and each analog block's vdda share from
the whole circuit with the RTL controller, and vddd from the routed controller alone
(kit cells with its clock tree and wire loads) with its pin loads."""

import argparse
import os
import re
import subprocess
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CODE = " ".join(f"code{bit}" for bit in range(7, -1, -1))
CONTROLS = ("pd_a smp_top smp_in "
            + " ".join(f"{name}{bit}" for name in ("up_p", "up_n", "dn_p", "dn_n") for bit in range(11, -1, -1))
            + " clkc bias_en int_en int_ph int_rst")

# measurement windows: two frames after the first valid code for the
# analog pins, and one running frame for the controller alone, whose
# kit-cell netlist costs more to simulate than the whole analog core
WINDOW = (2.25e-6, 3.25e-6)
LOGIC_WINDOW = (1.0e-6, 1.5e-6)


# analog blocks by instance in volcas_core, for the vdda shares
BLOCKS = {
    "bias": ["xbias"],
    "bootstrap": ["xboot_p", "xboot_n"],
    "cdac_drivers": ["xdac_p", "xdac_n"],
    "comparator": ["xcmp"],
    "followers": ["xint"],
}
INSTANCES = [name for names in BLOCKS.values() for name in names]


class PowerError(Exception):
    pass


def resolve(path, root=ROOT):
    """Inline a deck's $ROOT includes, as signoff does for plain decks."""
    lines = []
    with open(path) as handle:
        for line in handle:
            line = line.replace("$ROOT", root)
            match = re.match(r"\s*\.include\s+(\S+)", line, re.IGNORECASE)
            if match and match.group(1).startswith(root):
                lines.append(resolve(match.group(1), root))
            else:
                lines.append(line.rstrip("\n"))
    return "\n".join(lines)


def metered_core(deck):
    """Give every block of volcas_core its own vdda ammeter, vamm_<instance>."""
    lines = deck.split("\n")
    try:
        start = next(n for n, line in enumerate(lines) if line.lower().startswith(".subckt volcas_core "))
        end = next(n for n in range(start, len(lines)) if lines[n].lower().startswith(".ends"))
    except StopIteration:
        raise PowerError("the macro deck holds no volcas_core subcircuit")
    wanted = set(INSTANCES)
    found = set()
    for n in range(start + 1, end):
        words = lines[n].split()
        if words and words[0] in wanted:
            if words.count("vdda") != 1:
                raise PowerError(f"{words[0]} in volcas_core has {words.count('vdda')} vdda pins, not one")
            lines[n] = " ".join(f"vdda_{words[0]}" if word == "vdda" else word for word in words)
            lines[n] += f"\nvamm_{words[0]} vdda vdda_{words[0]} 0"
            found.add(words[0])
    if found != wanted:
        raise PowerError(f"volcas_core lacks {', '.join(sorted(wanted - found))}")
    return "\n".join(lines)


def block_saves():
    return " ".join(f"i(v.xdut.xcore.vamm_{name})" for name in INSTANCES)


def block_measures():
    return "\n".join(f"meas tran {name}_a avg i(v.xdut.xcore.vamm_{name}) from={WINDOW[0]} to={WINDOW[1]}"
                      for name in INSTANCES)


def analog_deck(header, netlist, vddd):
    return f"""VOLCAS active power, analog pins
.include {header}
.include {netlist}
{metered_core(resolve(os.path.join(ROOT, "benches/include/macro.sp")))}

vinp vinp_src 0 0.9
vinn vinn_src 0 0.6
vpd pd 0 pwl(0 {{vddd}} 100n {{vddd}} 101n 0)
vrst rst_n 0 pwl(0 0 20n 0 21n {{vddd}})

.control
set num_threads=1
save i(vvdda) i(vvbias) i(vamm_vref) v(valid) {block_saves()}
tran 2n {WINDOW[1]}
meas tran valid_at when v(valid)={vddd / 2} rise=1
meas tran vdda_a avg i(vvdda) from={WINDOW[0]} to={WINDOW[1]}
meas tran ibias_a avg i(vvbias) from={WINDOW[0]} to={WINDOW[1]}
meas tran vref_a avg i(vamm_vref) from={WINDOW[0]} to={WINDOW[1]}
{block_measures()}
.endc
.end
"""


def logic_deck(header, cells, library, vddd):
    """The routed controller alone for one running frame, its outputs loaded by the inputs of the
    analog cells' drivers and of the chip's code register."""
    loads = "\n".join(f"cl_{net} {net} 0 20f" for net in CONTROLS.split())
    loads += "\n" + "\n".join(f"cl_{net} {net} 0 5f" for net in (CODE + " valid").split())
    return f"""VOLCAS active power, routed controller
.option klu
.include {header}
.include {library}
.include {cells}

.param tclk = {{1/24e6}}
vvddd vddd 0 {{vddd}}
vvss vss 0 0
vclk clk_src 0 pulse(0 {{vddd}} 0 1n 1n {{tclk/2 - 1n}} {{tclk}})
rclk clk_src clk 50
vpd pd 0 pwl(0 {{vddd}} 100n {{vddd}} 101n 0)
vrst rst_n 0 pwl(0 0 20n 0 21n {{vddd}})
* comparator decisions that change from bit to bit and frame to frame
vcmp cmp_src 0 pulse(0 {{vddd}} 10n 1n 1n {{1.5 * tclk}} {{3.25 * tclk}})
rcmp cmp_src cmp 1k

xctrl clk rst_n pd cmp {CONTROLS} {CODE} valid vddd vss volcas_ctrl_routed

* inputs of the analog cells' drivers and wiring, and the code register
{loads}

.control
set num_threads=1
save i(vvddd) v(int_en)
tran 2n {LOGIC_WINDOW[1]}
meas tran running_at when v(int_en)={vddd / 2} rise=1
meas tran vddd_a avg i(vvddd) from={LOGIC_WINDOW[0]} to={LOGIC_WINDOW[1]}
.endc
.end
"""


def measures(log, names, start=WINDOW[0]):
    found = {}
    for name in names:
        match = re.search(rf"^{name}\s*=\s*(\S+)", log, re.MULTILINE)
        if not match:
            raise PowerError(f"measure {name} is missing from the ngspice log")
        try:
            found[name] = float(match.group(1))
        except ValueError:
            raise PowerError(f"measure {name} reads {match.group(1)!r}")
    for event in ("valid_at", "running_at"):
        if event in found and not found[event] < start:
            raise PowerError(f"{event} is after the start of the measurement window")
    return found


def pin_power(analog, logic, vdd, vddd, vref=1.5):
    """Power of each pin in uW. The supplies deliver negative branch currents, and the vref
    ammeter reads the current into the macro."""
    return {
        "vdda_uw": -analog["vdda_a"] * vdd * 1e6,
        "ibias_uw": -analog["ibias_a"] * vdd * 1e6,
        "vref_uw": analog["vref_a"] * vref * 1e6,
        "vddd_uw": -logic["vddd_a"] * vddd * 1e6,
    }


def block_power(analog, vdd):
    """vdda power of each analog block in uW; each ammeter reads the current into its block."""
    return {block: sum(analog[f"{name}_a"] for name in names) * vdd * 1e6 for block, names in BLOCKS.items()}


def simulate(deck, name, workdir):
    path = os.path.join(workdir, f"{name}.sp")
    with open(path, "w") as handle:
        handle.write(deck)
    result = subprocess.run(["ngspice", "-b", path], cwd=workdir, capture_output=True, text=True)
    log = result.stdout + result.stderr
    with open(os.path.join(workdir, f"{name}.log"), "w") as handle:
        handle.write(log)
    if result.returncode != 0:
        raise PowerError(f"ngspice failed on {name}.sp (exit {result.returncode})")
    return log


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--cells", default=os.path.join(ROOT, "build/flow/volcas_ctrl_routed.spice"))
    parser.add_argument("--library", default=os.path.join(
        os.environ.get("PDK_ROOT", "/opt/pdk"), "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"))
    args = parser.parse_args(argv)
    try:
        header = os.environ["SIGNOFF_HEADER"]
        netlist = os.environ["SIGNOFF_NETLIST"]
        workdir = os.environ["SIGNOFF_DIR"]
        vdd = float(os.environ["SIGNOFF_VDD"])
        vddd = float(os.environ.get("SIGNOFF_VDDD", vdd))
    except (KeyError, ValueError) as error:
        print(f"power.py: the signoff environment is incomplete ({error})", file=sys.stderr)
        return 1
    try:
        for path in (args.cells, args.library):
            if not os.path.exists(path):
                raise PowerError(f"{path} does not exist")
        analog = measures(simulate(analog_deck(header, netlist, vddd), "analog", workdir),
                          ["valid_at", "vdda_a", "ibias_a", "vref_a"] + [f"{name}_a" for name in INSTANCES])
        logic = measures(simulate(logic_deck(header, args.cells, args.library, vddd), "logic", workdir),
                         ["running_at", "vddd_a"], LOGIC_WINDOW[0])
    except (OSError, PowerError) as error:
        print(f"power.py: {error}", file=sys.stderr)
        return 1

    parts = pin_power(analog, logic, vdd, vddd)
    for name, value in parts.items():
        print(f"{name} = {value:.2f}")
    print(f"total_uw = {sum(parts.values()):.2f}")
    shares = block_power(analog, vdd)
    for block, value in shares.items():
        print(f"{block}_vdda_uw = {value:.2f}")
    print(f"other_vdda_uw = {parts['vdda_uw'] - sum(shares.values()):.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
