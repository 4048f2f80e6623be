#!/usr/bin/env python3
"""Figures of the routed controller from flow/report.tcl's reports, one for each corner (slow, fast):
the worst setup and hold slack over the corners and the count of violations (routing DRC, antenna
and unrouted nets of the layout, once; slew, capacitance and fanout limits at each corner)."""

import argparse
import math
import os
import re
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CORNERS = ("slow", "fast")
VIEWS = {"slow": ("ss", "max"), "fast": ("ff", "min")}  # process of the Liberty, extraction rules
SLACKS = ("setup_slack_ns", "hold_slack_ns")
PER_CORNER = ("max_slew_violations", "max_capacitance_violations", "max_fanout_violations")
LAYOUT = ("routing_drc_violations", "antenna_violations", "unrouted_nets")
LINE = re.compile(r"^(\w+) = (.*)$")


class ReportError(Exception):
    pass


def read_report(path, corner):
    """The figures of one corner's report, every one present once and readable."""
    try:
        with open(path) as handle:
            text = handle.read()
    except OSError as error:
        raise ReportError(f"{corner} report {path} can't be read ({error.strerror}); run make flow")
    fields = {}
    for number, line in enumerate(text.splitlines(), 1):
        if not line.strip():
            continue
        match = LINE.match(line.strip())
        if not match:
            raise ReportError(f"{path}:{number}: not a 'name = value' line: {line.strip()!r}")
        name, value = match.groups()
        if name in fields:
            raise ReportError(f"{path}: {name} is given twice")
        fields[name] = value.strip()
    if fields.get("corner") != corner:
        raise ReportError(f"{path} is the report of corner {fields.get('corner')!r}, not {corner!r}")
    process, rc = VIEWS[corner]
    if not re.match(rf"sky130_fd_sc_hd__{process}_", fields.get("library", "")) or fields.get("rc") != rc:
        raise ReportError(f"{path}: the {corner} corner is read with {fields.get('library')!r} and rc {fields.get('rc')!r}, "
                          f"not the {process} Liberty and {rc} RC")
    figures = {}
    for name in SLACKS + PER_CORNER + LAYOUT:
        if name not in fields:
            raise ReportError(f"{path}: {name} is missing")
        try:
            value = float(fields[name]) if name in SLACKS else int(fields[name])
        except ValueError:
            raise ReportError(f"{path}: {name} reads {fields[name]!r}")
        if name in SLACKS and not (math.isfinite(value) and abs(value) < 1e6):
            raise ReportError(f"{path}: {name} reads {fields[name]!r}; the report timed no path")
        if name not in SLACKS and value < 0:
            raise ReportError(f"{path}: {name} is negative")
        figures[name] = value
    return figures


def combine(reports):
    """Worst slack over the corners; layout counts once (they must agree), limit counts summed."""
    figures = {}
    for name in SLACKS:
        figures[name] = min(report[name] for report in reports.values())
    for name in LAYOUT:
        counts = {report[name] for report in reports.values()}
        if len(counts) > 1:
            raise ReportError(f"the corners' reports disagree on {name}: {sorted(counts)}; they read different layouts")
    figures["violations"] = (sum(next(iter(reports.values()))[name] for name in LAYOUT)
                             + sum(report[name] for report in reports.values() for name in PER_CORNER))
    return figures


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    for corner in CORNERS:
        parser.add_argument(f"--{corner}", default=os.path.join(ROOT, f"build/flow/report_{corner}.txt"),
                            help=f"the {corner} corner's report from flow/report.tcl")
    args = parser.parse_args(argv)
    try:
        reports = {corner: read_report(getattr(args, corner), corner) for corner in CORNERS}
        figures = combine(reports)
    except ReportError as error:
        print(f"flow_report: {error}", file=sys.stderr)
        return 1
    for corner, report in reports.items():
        for name in SLACKS:
            print(f"{name[:-3]}_{corner}_ns = {report[name]:.4f}")
        for name in PER_CORNER:
            print(f"{name}_{corner} = {report[name]}")
    for name in LAYOUT:
        print(f"{name} = {reports[CORNERS[0]][name]}")
    print(f"setup_slack_ns = {figures['setup_slack_ns']:.4f}")
    print(f"hold_slack_ns = {figures['hold_slack_ns']:.4f}")
    print(f"violations = {figures['violations']}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
