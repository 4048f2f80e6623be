#!/usr/bin/env python3
"""Write doc/spectrum.md from the spectrum, floor and card-spread runs in build/, with the transistor
figures of records that are not there carried from a committed table."""

import argparse
import dataclasses
import glob
import math
import os
import re
import statistics
import sys
import tomllib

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


# Transistor figures carried from the table

TABLE_HEADER = """# Transistor figures of the spectrum records, for doc/spectrum.md. Written by scripts/spectrum_report.py.
# With --transistors it carries a figure from here when its record is not in build/, and with
# --save-transistors it writes back the figures of the records that are. The records take hours of CPU
# and build/ is not committed, so the model columns can be rebuilt without them.
"""
KEYS = {"spectrum": ("corner",), "floor": ("name",), "accurate": ("corner", "codes")}
FIGURES = {"spectrum": ("sndr_db", "sfdr_db", "tone_bin", "decoupling"), "floor": ("sndr_db", "sfdr_db"),
           "accurate": ("sndr_db", "sfdr_db", "tone_bin")}
TEXTS = ("origin", "command")


@dataclasses.dataclass
class Figures:
    """A transistor record's figures, from its codes or from the table."""
    sndr_db: float
    sfdr_db: float
    tone_bin: int = 0
    decoupling: str = ""
    cpu_s: float = None
    origin: str = ""
    command: str = ""
    carried: bool = False


def read_table(path):
    """Entries of the transistor table by (section, key...), or an empty table when path is None."""
    if path is None:
        return {}
    try:
        with open(path, "rb") as handle:
            records = tomllib.load(handle).get("record")
    except OSError as error:
        raise ReportError(f"cannot read {path}: {error.strerror}")
    except tomllib.TOMLDecodeError as error:
        raise ReportError(f"{path} is not TOML: {error}")
    if not isinstance(records, list) or not records:
        raise ReportError(f"{path} holds no [[record]] entries")
    table = {}
    for number, entry in enumerate(records, start=1):
        section = entry.get("section")
        if section not in KEYS:
            raise ReportError(f"{path} record {number} has the section {section!r}")
        wanted = set(KEYS[section]) | set(FIGURES[section]) | set(TEXTS) | {"section"}
        allowed = wanted | {"cpu_s"}
        missing, unknown = sorted(wanted - set(entry)), sorted(set(entry) - allowed)
        if missing or unknown:
            raise ReportError(f"{path} record {number} lacks {missing} or has unknown {unknown}")
        for name in ("sndr_db", "sfdr_db", "cpu_s"):
            value = entry.get(name, 0.0)
            if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value) or value < 0:
                raise ReportError(f"{path} record {number} gives {name} as {value!r}")
        for name in ("tone_bin", "codes"):
            if name in entry and (isinstance(entry[name], bool) or not isinstance(entry[name], int) or entry[name] <= 0):
                raise ReportError(f"{path} record {number} gives {name} as {entry[name]!r}")
        if section == "spectrum" and entry["decoupling"] not in ("with", "without"):
            raise ReportError(f"{path} record {number} gives decoupling as {entry['decoupling']!r}")
        key = (section, *(entry[name] for name in KEYS[section]))
        if key in table:
            raise ReportError(f"{path} holds {' '.join(map(str, key))} twice")
        table[key] = Figures(sndr_db=float(entry["sndr_db"]), sfdr_db=float(entry["sfdr_db"]),
                             tone_bin=entry.get("tone_bin", 0), decoupling=entry.get("decoupling", ""),
                             cpu_s=entry.get("cpu_s"), origin=entry["origin"], command=entry["command"],
                             carried=True)
    return table


def table_text(table):
    """The transistor table as TOML, in the report's order."""
    lines = [TABLE_HEADER]
    sections = list(KEYS)
    places = {**{("spectrum", corner): index for index, corner in enumerate(CORNERS)},
              **{("floor", name): index for index, (name, _) in enumerate(FLOOR_RUNS)}}
    for key in sorted(table, key=lambda key: (sections.index(key[0]), places.get(key, len(places)), key[1:])):
        figures = table[key]
        lines += ["[[record]]", f'section = "{key[0]}"']
        lines += [f"{name} = {quoted(value)}" for name, value in zip(KEYS[key[0]], key[1:])]
        lines += [f"{name} = {quoted(getattr(figures, name))}" for name in FIGURES[key[0]]]
        if figures.cpu_s is not None:
            lines.append(f"cpu_s = {figures.cpu_s:.0f}")
        lines += [f"{name} = {quoted(getattr(figures, name))}" for name in TEXTS]
        lines.append("")
    return "\n".join(lines)


def quoted(value):
    if isinstance(value, str):
        if '"' in value or "\\" in value or "\n" in value:
            raise ReportError(f"cannot write {value!r} to the transistor table")
        return f'"{value}"'
    return f"{value:.1f}" if isinstance(value, float) else str(value)


def source_words(found, carried_from):
    """Which rows of a table carry their transistor figures from the committed table."""
    carried = [name for name, figures in found if figures.carried]
    if not carried:
        return "The transistor figures come from the records in build/, as do the model's."
    origins = sorted({figures.origin for _, figures in found if figures.carried})
    names = carried[0] if len(carried) == 1 else f"{', '.join(carried[:-1])} and {carried[-1]}"
    return (f"The transistor figures of {names} are carried from {carried_from} ({'; '.join(origins)}), "
            "whose entries name the commands that made them. The model figures come from the runs in build/.")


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


def transistors(path, table, key, cpu, command, decoupling=None):
    """A record's figures from its codes in build/, which also go into the table, or else from the table."""
    if path is not None and os.path.exists(path):
        result, _ = coherent(path)
        figures = Figures(sndr_db=result.sndr_db, sfdr_db=result.sfdr_db, tone_bin=result.tone_bin,
                          decoupling=decoupling(path) if decoupling else "", cpu_s=cpu(),
                          origin=f"{os.path.relpath(path)}, read by scripts/spectrum_report.py", command=command)
        table[key] = figures
        return figures
    return table.get(key)


def spectrum_section(root, lines, table, table_path):
    lines += ["## Transistor records and the model", "",
              "Each record is the whole circuit (controller RTL through d_cosim, integrator extracted, other cells "
              "schematic, nominal devices) converting a -1 dBFS tone of exactly 5 periods in 256 valid codes after "
              "wake-up. The spectrum is coherent with a rectangular window, and the band is bins 1 to 16 (OSR 8). "
              "The model runs the same tone and wake-up with noise off and the parameters of the model bench at the "
              "same corner.", "",
              "| Corner | vdda decoupling | Transistors SNDR (dB) | SFDR (dB) | Tone bin | Model SNDR (dB) | Model minus transistors (dB) "
              f"| Within {AGREE_DB:g} dB | Model over 24 wake-up instants, least / median / greatest (dB) | Transistor CPU |",
              "|---|---|---|---|---|---|---|---|---|---|"]
    found = []
    for corner, words in CORNERS.items():
        path = record(os.path.join(root, "spectrum", corner, "spec", "spectrum", "*", "post.log"))
        model_path = os.path.join(root, "spectrum", f"model_{corner}.codes")
        spread = spread_words(read_spread(os.path.join(root, "spectrum", f"spread_{corner}.txt")))
        command = (f"make spectrum-runs: signoff sim benches/spectrum.toml spectrum --corner {corner} "
                   "--samples 0 -j 1 --at codes=256 --at bin=5")
        figures = transistors(path, table, ("spectrum", corner),
                              lambda: user_seconds(os.path.join(root, "spectrum", f"{corner}.time")),
                              command, decoupling_words)
        if figures is None:
            lines.append(f"| {words} | no record | not run | | | | | | {spread} | |")
            continue
        found.append((corner, figures))
        lines.append(f"| {words} | {figures.decoupling} | {figures.sndr_db:.1f} | {figures.sfdr_db:.1f} | "
                     f"{figures.tone_bin} | {agreement_words(figures, model_path)} | {spread} | "
                     f"{cpu_words(figures.cpu_s)} |")
    ideal = read_spread(os.path.join(root, "spectrum", "spread_ideal.txt"))
    lines += ["", source_words(found, table_path)]
    lines += ["", "One record of 256 codes holds only 15 noise bins in the band, and the loop's in-band error is not "
              "white, so the figure of one record depends on where the tone meets the frames. The architecture's "
              f"ideal loop over the same record and 24 wake-up instants one clock apart gives {spread_words(ideal)} dB "
              "(least / median / greatest), which is the scale against which one transistor record is read. The "
              "model bench's 4096-point figure is the one the specification judges."]
    lines += ["", "Commands: `make spectrum-runs` (scripts/spectrum_runs.sh), which runs "
              "`signoff sim benches/spectrum.toml spectrum --corner CORNER --samples 0 -j 1 --at codes=256 --at bin=5` "
              "and `signoff sim signoff/volcas.toml model --corner CORNER`, then scripts/model_run.py on the "
              "parameters. `make spectrum-model` (scripts/spectrum_model_runs.sh) runs the model side alone: the "
              "model bench at tt and ss_cold, scripts/model_run.py and scripts/record_spread.py on its parameters "
              "for every record here, and the card spread. CPU is the user time of the signoff command from GNU "
              "time.", ""]


def floor_section(root, lines, table, table_path):
    lines += ["## Controlled runs of the in-band floor", "",
              "Each run is a 128-code record at tt with the tone in bin 3 (band bins 1 to 8), changed in one way "
              "from the first row. `make floor` (scripts/floor_runs.sh) runs them. The design note on the in-band "
              "floor reads them. The last row is the model at tt with noise off over the same record.", "",
              "| Run | Change | SNDR (dB) | SFDR (dB) | CPU |", "|---|---|---|---|---|"]
    found = []
    for name, words in FLOOR_RUNS:
        def cpu():
            seconds = user_seconds(os.path.join(root, "floor", name, "time.log"))
            return user_seconds(os.path.join(root, "floor", f"{name}.time")) if seconds is None else seconds

        figures = transistors(os.path.join(root, "floor", f"{name}.codes"), table, ("floor", name), cpu,
                              f"make floor: scripts/floor_runs.sh, run {name}")
        if figures is None:
            lines.append(f"| {name} | {words} | no record | | |")
            continue
        found.append((name, figures))
        lines.append(f"| {name} | {words} | {figures.sndr_db:.1f} | {figures.sfdr_db:.1f} | {cpu_words(figures.cpu_s)} |")
    model_path = os.path.join(root, "floor", "model.codes")
    if os.path.exists(model_path):
        model, _ = coherent(model_path)
        lines.append(f"| model | the model at tt, noise off, same tone and wake-up | {model.sndr_db:.1f} | "
                     f"{model.sfdr_db:.1f} | model only |")
    else:
        lines.append("| model | the model at tt, noise off, same tone and wake-up | not run | | |")
    lines += ["", source_words(found, table_path), ""]


def accurate_section(root, lines, table, table_path):
    """Records of `make spectrum-accurate`, one folder build/accurate_CORNER_CODES each."""
    records = {}
    for folder in sorted(glob.glob(os.path.join(root, "accurate_*"))):
        match = re.fullmatch(r"accurate_(\w+?)_(\d+)", os.path.basename(folder))
        if not match:
            raise ReportError(f"{folder} is not named accurate_CORNER_CODES")
        records[match.group(1), int(match.group(2))] = folder
    for key in table:
        if key[0] == "accurate":
            records.setdefault(key[1:], os.path.join(root, f"accurate_{key[1]}_{key[2]}"))
    lines += ["## Records at tight numerics", ""]
    if not records:
        lines += ["Not run (`make spectrum-accurate`).", ""]
        return
    lines += ["Each record is the whole circuit as in the first section, with trtol 1 and reltol 1e-4 in place of "
              "xtrtol 2 and reltol 1e-3, and the model over the same record with noise off.", "",
              "| Record | Transistors SNDR (dB) | SFDR (dB) | Tone bin | Model SNDR (dB) | Model minus transistors (dB) | "
              "Within 2 dB | Transistor CPU |", "|---|---|---|---|---|---|---|---|"]
    found = []
    for (corner, codes), folder in sorted(records.items()):
        figures = transistors(os.path.join(folder, "record.codes"), table, ("accurate", corner, codes),
                              lambda: user_seconds(os.path.join(folder, "run", "time.log")),
                              f"make spectrum-accurate ACCURATE='{corner} {codes} BIN': scripts/accurate_record.sh")
        if figures is None:
            lines.append(f"| {corner}, {codes} codes | no record | | | | | | |")
            continue
        found.append((f"{corner}, {codes} codes", figures))
        lines.append(f"| {corner}, {codes} codes | {figures.sndr_db:.1f} | {figures.sfdr_db:.1f} | {figures.tone_bin} | "
                     f"{agreement_words(figures, os.path.join(folder, 'model.codes'))} | {cpu_words(figures.cpu_s)} |")
    lines += ["", source_words(found, table_path), "",
              "Command: `make spectrum-accurate ACCURATE='CORNER CODES BIN'` (scripts/accurate_record.sh).", ""]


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
              "Command: `make card-spread` or `make spectrum-model` (scripts/card_spread.py).", ""]


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--build", default="build")
    parser.add_argument("--out", default="doc/spectrum.md")
    parser.add_argument("--transistors", help="table of transistor figures, carried for records not in build/")
    parser.add_argument("--save-transistors", action="store_true",
                        help="write the figures of the records in build/ back into the --transistors table")
    args = parser.parse_args(argv)
    if args.save_transistors and not args.transistors:
        parser.error("--save-transistors needs --transistors")
    lines = ["# Spectrum of the loop", "",
             "This file is generated by scripts/spectrum_report.py from the runs of `make spectrum`, or of "
             "`make spectrum-model` with the transistor figures carried from doc/spectrum_transistors.toml; edit "
             "the generator, not this file. Each table says where its transistor columns come from.", ""]
    try:
        table = read_table(args.transistors)
        spectrum_section(args.build, lines, table, args.transistors)
        floor_section(args.build, lines, table, args.transistors)
        accurate_section(args.build, lines, table, args.transistors)
        spread_section(args.build, lines)
        saved = table_text(table) if args.save_transistors else None
    except (ReportError, OSError) as error:
        print(f"spectrum_report.py: {error}", file=sys.stderr)
        return 1
    with open(args.out, "w") as handle:
        handle.write("\n".join(lines))
    if saved is not None:
        with open(args.transistors, "w") as handle:
            handle.write(saved)
    return 0


if __name__ == "__main__":
    sys.exit(main())
