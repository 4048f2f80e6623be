#!/usr/bin/env python3
"""Write a Yosys JSON netlist of kit standard cells as a SPICE subcircuit."""

import argparse
import json
import re
import sys

SUPPLY_PINS = {"VPWR": "vddd", "VPB": "vddd", "VGND": "vss", "VNB": "vss"}


class NetlistError(Exception):
    pass


def read_cell_ports(spice_text):
    ports = {}
    for line in spice_text.splitlines():
        match = re.match(r"\s*\.subckt\s+(\S+)\s+(.*)$", line, re.IGNORECASE)
        if match:
            ports[match.group(1)] = [p for p in match.group(2).split() if "=" not in p]
    if not ports:
        raise NetlistError("no .subckt line in the cell library")
    return ports


def bit_names(module):
    """Name every net bit after a port or a net that carries it."""
    names = {}
    for kind in ("ports", "netnames"):
        for name, entry in module.get(kind, {}).items():
            if kind == "netnames" and entry.get("hide_name"):
                continue
            bits = entry["bits"]
            for index, bit in enumerate(bits):
                if isinstance(bit, str):
                    continue
                label = name if len(bits) == 1 else f"{name}_{index}"
                names.setdefault(bit, re.sub(r"[^A-Za-z0-9_]", "_", label))
    return names


def port_list(module):
    ports = []
    for name, entry in module["ports"].items():
        bits = entry["bits"]
        if len(bits) == 1:
            ports.append(name)
        else:
            ports.extend(f"{name}_{index}" for index in reversed(range(len(bits))))
    return ports


def net_of(bit, names):
    if bit == "0":
        return "vss"
    if bit == "1":
        return "vddd"
    if isinstance(bit, str):
        raise NetlistError(f"undriven bit {bit!r} in the netlist")
    return names.get(bit, f"n{bit}")


def convert(netlist, cell_ports, top, subckt):
    modules = netlist.get("modules", {})
    if top not in modules:
        raise NetlistError(f"module {top} is not in the netlist")
    module = modules[top]
    names = bit_names(module)
    lines = [f".subckt {subckt} {' '.join(port_list(module))} vddd vss"]

    # assignments between ports become zero-volt sources
    for name, entry in module["ports"].items():
        if entry["direction"] != "output":
            continue
        bits = entry["bits"]
        for index, bit in enumerate(bits):
            label = name if len(bits) == 1 else f"{name}_{index}"
            net = net_of(bit, names)
            if net != label:
                lines.append(f"v_{label} {label} {net} 0")

    for instance, cell in sorted(module["cells"].items()):
        kind = cell["type"]
        if kind not in cell_ports:
            raise NetlistError(f"cell {kind} ({instance}) is not in the cell library")
        nodes = []
        for pin in cell_ports[kind]:
            if pin in SUPPLY_PINS:
                nodes.append(SUPPLY_PINS[pin])
            elif pin in cell["connections"]:
                bits = cell["connections"][pin]
                if len(bits) != 1:
                    raise NetlistError(f"pin {pin} of {instance} is {len(bits)} bits wide")
                nodes.append(net_of(bits[0], names))
            else:
                # an unused output, such as the spare side of conb_1
                nodes.append(f"open_{len(lines)}_{pin.lower()}")
        label = re.sub(r"[^A-Za-z0-9_]", "_", instance)
        lines.append(f"x{label} {' '.join(nodes)} {kind}")
    lines.append(f".ends {subckt}")
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("netlist", help="Yosys write_json output")
    parser.add_argument("library", help="the kit's cell SPICE file")
    parser.add_argument("--top", required=True)
    parser.add_argument("--subckt", required=True)
    parser.add_argument("-o", "--output", required=True)
    args = parser.parse_args(argv)
    try:
        with open(args.netlist) as handle:
            netlist = json.load(handle)
        with open(args.library) as handle:
            cell_ports = read_cell_ports(handle.read())
        text = convert(netlist, cell_ports, args.top, args.subckt)
    except (OSError, ValueError, KeyError, NetlistError) as error:
        print(f"cells_to_spice: {error}", file=sys.stderr)
        return 1
    header = f"* {args.subckt}: written by scripts/cells_to_spice.py from {args.netlist}\n"
    with open(args.output, "w") as handle:
        handle.write(header + text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
