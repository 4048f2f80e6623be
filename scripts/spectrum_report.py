#!/usr/bin/env python3
"""Write doc/spectrum.md from the spectrum, floor and card-spread runs in build/."""

import argparse
import glob
import os
import re
import statistics
import sys

import fft

CORNERS = {"tt": "tt, 1.8 V, 27 C", "ss_cold": "ss, 1.71 V, -40 C, high R and C"}
AGREE_DB = 2.0
LIMIT_DB = 66.0

# controlled runs of the in-band floor, 128 codes at tt with the tone in bin 3
FLOOR_RUNS = [
    ("base", "the circuit as it is: extracted integrator, 10 Ohm supply feed, xtrtol 2, reltol 1e-3"),
    ("supply", "ideal supplies (1 mOhm in place of the 10 Ohm feed)"),
    ("numerics", "trtol 1 and reltol 1e-4 in place of xtrtol 2 and reltol 1e-3"),
    ("schematic", "schematic integrator with estimated wire loads in place of the extracted one"),
    ("held", "element rotation held still (pointer at zero)"),
]


class ReportError(Exception):
    pass


def user_seconds(path):
    """User CPU seconds from a GNU time -v file."""
    try:
        with open(path) as handle:
            text = handle.read()
    except OSError:
        return None
    match = re.search(r"User time \(seconds\): ([0-9.]+)", text)
    if not match:
        raise ReportError(f"{path} holds no user time")
    return float(match.group(1))


def record(pattern):
    """The single code record that a glob pattern names, or None when the run is missing."""
    found = sorted(glob.glob(pattern))
    if not found:
        return None
    if len(found) > 1:
        raise ReportError(f"{pattern} names {len(found)} records")
    return found[0]


def coherent(path):
    try:
        codes = fft.read_codes(path)
        return fft.spectrum(codes, coherent=True), codes
    except fft.SpectrumError as error:
        raise ReportError(str(error))


def read_spread(path):
    """least, median and greatest SNDR from a record_spread.py output, or None when it is missing."""
    if not os.path.exists(path):
        return None
    found = {}
    with open(path) as handle:
        for line in handle:
            match = re.match(r"(records|least_db|median_db|greatest_db) = (\S+)$", line.strip())
            if match:
                try:
                    found[match.group(1)] = float(match.group(2))
                except ValueError:
                    raise ReportError(f"{path} gives {match.group(1)} as {match.group(2)!r}")
    if len(found) != 4:
        raise ReportError(f"{path} lacks {', '.join(sorted({'records', 'least_db', 'median_db', 'greatest_db'} - set(found)))}")
    return found


def spread_words(found):
    if found is None:
        return "not run"
    return f"{found['least_db']:.1f} / {found['median_db']:.1f} / {found['greatest_db']:.1f}"


def decoupling_words(post_log):
    """Whether the record's deck holds the on-macro vdda decoupling."""
    deck = os.path.join(os.path.dirname(post_log), "run.sp")
    try:
        with open(deck) as handle:
            held = any(line.startswith("xdecap ") for line in handle)
    except OSError as error:
        raise ReportError(f"cannot read {deck}: {error.strerror}")
    return "with" if held else "without"


def cpu_words(seconds):
    return "not recorded" if seconds is None else f"{seconds / 3600:.2f} h ({seconds:.0f} s)"


def agreement_words(result, model_path):
    """Model SNDR, model minus transistors and the 2 dB verdict, as three table cells."""
    if not os.path.exists(model_path):
        return "not run | | not run"
    model, _ = coherent(model_path)
    gap = model.sndr_db - result.sndr_db
    verdict = "met" if abs(gap) <= AGREE_DB else "not met"
    return f"{model.sndr_db:.1f} | {gap:+.1f} | {verdict}"


def spectrum_section(root, lines):
    lines += ["## Transistor records and the model", "",
              "Each record is the whole circuit (controller RTL through d_cosim, integrator extracted, other cells "
              "schematic, nominal devices) converting a -1 dBFS tone of exactly 5 periods in 256 valid codes after "
              "wake-up. The spectrum is coherent with a rectangular window, and the band is bins 1 to 16 (OSR 8). "
              "The model runs the same tone and wake-up with noise off and the parameters of the model bench at the "
              "same corner.", "",
              "| Corner | vdda decoupling | Transistors SNDR (dB) | SFDR (dB) | Tone bin | Model SNDR (dB) | Model minus transistors (dB) "
              f"| Within {AGREE_DB:g} dB | Model over 24 wake-up instants, least / median / greatest (dB) | Transistor CPU |",
              "|---|---|---|---|---|---|---|---|---|---|"]
    for corner, words in CORNERS.items():
        path = record(os.path.join(root, "spectrum", corner, "spec", "spectrum", "*", "post.log"))
        model_path = os.path.join(root, "spectrum", f"model_{corner}.codes")
        cpu = user_seconds(os.path.join(root, "spectrum", f"{corner}.time"))
        spread = spread_words(read_spread(os.path.join(root, "spectrum", f"spread_{corner}.txt")))
        if path is None:
            lines.append(f"| {words} | no record | not run | | | | | | {spread} | |")
            continue
        result, _ = coherent(path)
        lines.append(f"| {words} | {decoupling_words(path)} | {result.sndr_db:.1f} | {result.sfdr_db:.1f} | {result.tone_bin} | "
                     f"{agreement_words(result, model_path)} | {spread} | {cpu_words(cpu)} |")
    ideal = read_spread(os.path.join(root, "spectrum", "spread_ideal.txt"))
    lines += ["", "One record of 256 codes holds only 15 noise bins in the band, and the loop's in-band error is not "
              "white, so the figure of one record depends on where the tone meets the frames. The architecture's "
              f"ideal loop over the same record and 24 wake-up instants one clock apart gives {spread_words(ideal)} dB "
              "(least / median / greatest), which is the scale against which one transistor record is read. The "
              "model bench's 4096-point figure is the one the specification judges."]
    lines += ["", "Commands: `make spectrum-runs` (scripts/spectrum_runs.sh), which runs "
              "`signoff sim benches/spectrum.toml spectrum --corner CORNER --samples 0 -j 1 --at codes=256 --at bin=5` "
              "and `signoff sim signoff/volcas.toml model --corner CORNER`, then scripts/model_run.py on the "
              "parameters. CPU is the user time of the signoff command from GNU time.", ""]


def floor_section(root, lines):
    lines += ["## Controlled runs of the in-band floor", "",
              "Each run is a 128-code record at tt with the tone in bin 3 (band bins 1 to 8), changed in one way "
              "from the first row. `make floor` (scripts/floor_runs.sh) runs them. The design note on the in-band "
              "floor reads them.", "",
              "| Run | Change | SNDR (dB) | SFDR (dB) | CPU |", "|---|---|---|---|---|"]
    for name, words in FLOOR_RUNS:
        path = os.path.join(root, "floor", f"{name}.codes")
        if not os.path.exists(path):
            lines.append(f"| {name} | {words} | no record | | |")
            continue
        cpu = user_seconds(os.path.join(root, "floor", name, "time.log"))
        if cpu is None:
            cpu = user_seconds(os.path.join(root, "floor", f"{name}.time"))
        result, _ = coherent(path)
        lines.append(f"| {name} | {words} | {result.sndr_db:.1f} | {result.sfdr_db:.1f} | {cpu_words(cpu)} |")
    lines.append("")


def accurate_section(root, lines):
    """Records of `make spectrum-accurate`, one folder build/accurate_CORNER_CODES each."""
    folders = sorted(glob.glob(os.path.join(root, "accurate_*")))
    lines += ["## Records at tight numerics", ""]
    if not folders:
        lines += ["Not run (`make spectrum-accurate`).", ""]
        return
    lines += ["Each record is the whole circuit as in the first section, with trtol 1 and reltol 1e-4 in place of "
              "xtrtol 2 and reltol 1e-3, and the model over the same record with noise off.", "",
              "| Record | Transistors SNDR (dB) | SFDR (dB) | Tone bin | Model SNDR (dB) | Model minus transistors (dB) | "
              "Within 2 dB | Transistor CPU |", "|---|---|---|---|---|---|---|---|"]
    for folder in folders:
        match = re.fullmatch(r"accurate_(\w+?)_(\d+)", os.path.basename(folder))
        if not match:
            raise ReportError(f"{folder} is not named accurate_CORNER_CODES")
        corner, codes = match.groups()
        path = os.path.join(folder, "record.codes")
        if not os.path.exists(path):
            lines.append(f"| {corner}, {codes} codes | no record | | | | | | |")
            continue
        result, _ = coherent(path)
        cpu = user_seconds(os.path.join(folder, "run", "time.log"))
        lines.append(f"| {corner}, {codes} codes | {result.sndr_db:.1f} | {result.sfdr_db:.1f} | {result.tone_bin} | "
                     f"{agreement_words(result, os.path.join(folder, 'model.codes'))} | {cpu_words(cpu)} |")
    lines += ["", "Command: `make spectrum-accurate ACCURATE='CORNER CODES BIN'` (scripts/accurate_record.sh).", ""]


def spread_section(root, lines):
    path = os.path.join(root, "card_spread", "results.txt")
    lines += ["## Model-card MIM spread", ""]
    if not os.path.exists(path):
        lines += ["Not run (`make card-spread`).", ""]
        return
    values = []
    with open(path) as handle:
        for number, line in enumerate(handle, start=1):
            if line.startswith("#") or not line.strip():
                continue
            fields = line.split()
            try:
                values.append(float(fields[1]))
            except (IndexError, ValueError):
                raise ReportError(f"{path} line {number} is not 'seed sndr_db'")
    if not values:
        raise ReportError(f"{path} holds no draws")
    under = sum(1 for value in values if value < LIMIT_DB)
    lines += [f"The model at tt with noise on, over {len(values)} fixed-seed draws of the kit's model-card spread "
              "for cap_mim_m3_1 (2.8 % over the square root of W L MF, so 1.4 % for one 2 um x 2 um unit) on every "
              "CDAC capacitor half, 4096 points, -1 dBFS tone in bin 31. The sign-off benches draw the combined "
              "model's smaller spread instead.", "",
              "| Draws | Worst (dB) | Median (dB) | Under 66 dB |", "|---|---|---|---|",
              f"| {len(values)} | {min(values):.1f} | {statistics.median(values):.1f} | "
              f"{under} ({100 * under / len(values):.0f} %) |", "",
              "Command: `make card-spread` (scripts/card_spread.py).", ""]


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--build", default="build")
    parser.add_argument("--out", default="doc/spectrum.md")
    args = parser.parse_args(argv)
    lines = ["# Spectrum of the loop", "",
             "This file is generated by scripts/spectrum_report.py from the runs of `make spectrum`; edit the "
             "generator, not this file.", ""]
    try:
        spectrum_section(args.build, lines)
        floor_section(args.build, lines)
        accurate_section(args.build, lines)
        spread_section(args.build, lines)
    except (ReportError, OSError) as error:
        print(f"spectrum_report.py: {error}", file=sys.stderr)
        return 1
    with open(args.out, "w") as handle:
        handle.write("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main())
