#!/usr/bin/env python3
"""Count the macro's state-holding nodes that sit away from every driven level in power-down.

A node holds state when it reaches a MOSFET gate or a capacitor device. The
inner node of a series stack in a static gate touches only diffusions, so it
may drift between the rails in power-down without changing anything. Plain
capacitors are wire loads, estimated or extracted, and every net has one once
a layout is extracted, so they mark no node.
"""

import argparse
import os
import re
import sys

# levels a power-down node may be tied to: the rails and the driven pins
DRIVEN = ["vdda", "vddd", "vref", "vinp", "vinn", "ibias"]


class RawError(Exception):
    pass


def last_point(path):
    """Names and values of the last point of an ngspice ASCII raw file."""
    try:
        with open(path) as handle:
            lines = handle.read().splitlines()
    except OSError as error:
        raise RawError(f"cannot read {path}: {error.strerror}")
    try:
        count = int(next(line for line in lines if line.startswith("No. Variables:")).split(":")[1])
        start = lines.index("Variables:") + 1
        values_at = lines.index("Values:") + 1
    except (StopIteration, ValueError):
        raise RawError(f"{path} is not an ASCII raw file")
    names = []
    for line in lines[start:start + count]:
        fields = line.split()
        if len(fields) < 3:
            raise RawError(f"{path} has a garbled variable line: {line!r}")
        names.append(fields[1])
    body = [line for line in lines[values_at:] if line.strip()]
    if not body or len(body) % count:
        raise RawError(f"{path} holds {len(body)} value lines, not a whole number of points")
    try:
        values = [float(line.split()[-1]) for line in body[-count:]]
    except ValueError:
        raise RawError(f"{path} has a value that is not a number")
    return dict(zip((name.lower() for name in names), values))


def read_netlist(paths):
    """Subcircuits and top-level instance lines, continuation lines joined."""
    lines = []
    for path in paths:
        try:
            with open(path) as handle:
                for line in handle:
                    line = line.rstrip("\n")
                    if line.startswith("+") and lines:
                        lines[-1] += " " + line[1:]
                    else:
                        lines.append(line)
        except OSError as error:
            raise RawError(f"cannot read {path}: {error.strerror}")
    subckts, top, current = {}, [], None
    for line in lines:
        fields = re.sub(r"'[^']*'|\{[^}]*\}", "0", line).split()
        if not fields or fields[0].startswith("*"):
            continue
        keyword = fields[0].lower()
        if keyword == ".subckt":
            current = fields[1].lower()
            subckts[current] = ([f.lower() for f in fields[2:] if "=" not in f], [])
        elif keyword == ".ends":
            current = None
        elif not keyword.startswith("."):
            (subckts[current][1] if current else top).append([f.lower() for f in fields])
    return subckts, top


def state_nodes(subckts, top):
    """Flat names of every node that reaches a MOSFET gate or a capacitor device."""
    found = set()

    def walk(lines, prefix, mapping):
        def net(name):
            if name in mapping:
                return mapping[name]
            return name if name in ("0", "gnd") else prefix + name
        for fields in lines:
            kind = fields[0][0]
            if kind == "x":
                nodes = [f for f in fields[1:] if "=" not in f]
                model = nodes.pop()
                if model in subckts:
                    ports, body = subckts[model]
                    if len(ports) != len(nodes):
                        raise RawError(f"{fields[0]} has {len(nodes)} nodes for the {len(ports)} ports of {model}")
                    walk(body, f"{prefix}{fields[0]}.", dict(zip(ports, map(net, nodes))))
                elif re.search(r"fet", model):
                    found.add(net(nodes[1]))
                elif re.search(r"cap", model):
                    found.update(net(name) for name in nodes[:2])
                elif not re.search(r"res", model):
                    raise RawError(f"{fields[0]} is an instance of {model}, which is not in the netlist")

    walk(top, "", {})
    return found


def node_name(name):
    if name.startswith("v(") and name.endswith(")"):
        return name[2:-1]
    return name


def floating(point, instance, tolerance, holding=None):
    nodes = {node_name(name): value for name, value in point.items() if not name.startswith("i(")}
    missing = [name for name in DRIVEN if name not in nodes]
    if missing:
        raise RawError(f"the raw file lacks the pins {', '.join(missing)}")
    levels = [0.0] + [nodes[name] for name in DRIVEN]
    inside = {name: value for name, value in nodes.items() if name.startswith(instance + ".")}
    if not inside:
        raise RawError(f"the raw file has no node inside {instance}")
    if holding is not None:
        inside = {name: value for name, value in inside.items() if name in holding}
        if not inside:
            raise RawError(f"no node of the raw file reaches a gate or a capacitor inside {instance}")
    away = {name: value for name, value in inside.items()
            if min(abs(value - level) for level in levels) > tolerance}
    return inside, away


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--raw", default=None, help="ASCII raw file (default: pd_nodes.raw in $SIGNOFF_DIR)")
    parser.add_argument("--instance", default="xdut")
    parser.add_argument("--tolerance", type=float, default=0.02, help="volts from a driven level")
    parser.add_argument("--netlist", nargs="+", default=None,
                        help="deck and cell netlists (default: run.sp and cells.spice in $SIGNOFF_DIR)")
    args = parser.parse_args(argv)
    folder = os.environ.get("SIGNOFF_DIR", ".")
    path = args.raw or os.path.join(folder, "pd_nodes.raw")
    netlist = args.netlist or [os.path.join(folder, "cells.spice"), os.path.join(folder, "run.sp")]
    try:
        holding = state_nodes(*read_netlist(netlist))
        inside, away = floating(last_point(path), args.instance, args.tolerance, holding)
    except RawError as error:
        print(f"pd_nodes.py: {error}", file=sys.stderr)
        return 1
    for name, value in sorted(away.items()):
        print(f"away from every rail: {name} at {value:.4f} V")
    print(f"checked {len(inside)} gate and capacitor nodes of {args.instance}")
    print(f"floating_nodes = {len(away)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
