#!/usr/bin/env python3
"""Count the macro's nodes that sit away from every driven level in power-down."""

import argparse
import os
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


def node_name(name):
    if name.startswith("v(") and name.endswith(")"):
        return name[2:-1]
    return name


def floating(point, instance, tolerance):
    nodes = {node_name(name): value for name, value in point.items() if not name.startswith("i(")}
    missing = [name for name in DRIVEN if name not in nodes]
    if missing:
        raise RawError(f"the raw file lacks the pins {', '.join(missing)}")
    levels = [0.0] + [nodes[name] for name in DRIVEN]
    inside = {name: value for name, value in nodes.items() if name.startswith(instance + ".")}
    if not inside:
        raise RawError(f"the raw file has no node inside {instance}")
    away = {name: value for name, value in inside.items()
            if min(abs(value - level) for level in levels) > tolerance}
    return inside, away


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--raw", default=None, help="ASCII raw file (default: pd_nodes.raw in $SIGNOFF_DIR)")
    parser.add_argument("--instance", default="xdut")
    parser.add_argument("--tolerance", type=float, default=0.02, help="volts from a driven level")
    args = parser.parse_args(argv)
    path = args.raw or os.path.join(os.environ.get("SIGNOFF_DIR", "."), "pd_nodes.raw")
    try:
        inside, away = floating(last_point(path), args.instance, args.tolerance)
    except RawError as error:
        print(f"pd_nodes.py: {error}", file=sys.stderr)
        return 1
    for name, value in sorted(away.items()):
        print(f"away from every rail: {name} at {value:.4f} V")
    print(f"checked {len(inside)} nodes of {args.instance}")
    print(f"floating_nodes = {len(away)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
