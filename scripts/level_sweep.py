#!/usr/bin/env python3
"""SNDR against input level from the model: noise on with a fixed seed, 4096 points, OSR 8, the tone
in bin 31 as the model bench takes it, at each corner's nominal parameters from the model bench.
Writes the table (scripts/plot_data.py reads it) and prints the peak and break level per corner."""

import argparse
import os
import sys
from concurrent.futures import ThreadPoolExecutor

import fft
import model_run
import plot_data

POINTS = 4096
TONE_BIN = 31
# supplies of the corners (signoff/volcas.limits.toml); the model only checks them against its range
CORNER_VDD = {"tt": 1.8, "ss_cold": 1.71, "ff_hot": 1.89}


def corner_argument(text):
    corner, separator, path = text.partition("=")
    if not separator or not corner or not path:
        raise argparse.ArgumentTypeError(f"{text!r} is not CORNER=PARAMS")
    return corner, path


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--params", type=corner_argument, action="append", default=[],
                        metavar="CORNER=PATH", help="model bench parameters at a corner; give once per corner")
    parser.add_argument("--runs", default=None, metavar="DIR",
                        help="take the parameters at tt, ss_cold and ff_hot from the model benches that "
                             "scripts/plots_runs.sh left in DIR")
    parser.add_argument("--out", default="build/plots", help="folder for the table and the runs")
    parser.add_argument("--seed", type=int, default=1, help="model noise seed")
    parser.add_argument("--jobs", type=int, default=2)
    parser.add_argument("--levels", type=float, nargs="+", default=None,
                        help="input levels in dBFS (default: -60 to 0, finer near the top)")
    args = parser.parse_args(argv)

    pairs = list(args.params)
    try:
        if args.runs:
            pairs += [(corner, plot_data.find_params(args.runs, corner)) for corner in plot_data.CORNERS]
    except plot_data.PlotDataError as error:
        print(f"level_sweep.py: {error}", file=sys.stderr)
        return 1
    corners = dict(pairs)
    if not pairs or len(corners) != len(pairs):
        print("level_sweep.py: give each corner once, with --params or --runs", file=sys.stderr)
        return 1
    levels = args.levels or plot_data.sweep_levels()
    workdir = os.path.join(args.out, "sweep")
    try:
        if any(level > 0 for level in levels):
            raise plot_data.PlotDataError("levels above 0 dBFS are outside the input range")
        if sum(1 for level in levels if level <= plot_data.FIT_MAX_DBFS) < 3:
            raise plot_data.PlotDataError(f"3 levels at or below {plot_data.FIT_MAX_DBFS:g} dBFS are needed for "
                                          "the trend")
        params = {corner: model_run.read_params(path) for corner, path in corners.items()}
        os.makedirs(workdir, exist_ok=True)
        vvp = model_run.bench()

        def one(job):
            corner, level = job
            codes = model_run.run(vvp, params[corner], workdir, f"{corner}_{level:+.2f}", POINTS,
                                  amplitude=plot_data.amplitude(level), tone_bin=TONE_BIN, points=POINTS,
                                  vdd=CORNER_VDD.get(corner, 1.8), seed=args.seed)
            result = fft.spectrum(codes, coherent=False, points=POINTS)
            return {"corner": corner, "level_dbfs": level, "signal_dbfs": result.signal_dbfs,
                    "sndr_db": result.sndr_db, "sfdr_db": result.sfdr_db}

        with ThreadPoolExecutor(max_workers=max(args.jobs, 1)) as pool:
            rows = list(pool.map(one, [(corner, level) for corner in corners for level in levels]))
        table = os.path.join(args.out, "sndr_level.txt")
        plot_data.write_table(rows, table, "parameters " + ", ".join(f"{corner} {path}"
                                                                     for corner, path in corners.items()))
        summary = plot_data.summarise(rows)
    except (plot_data.PlotDataError, model_run.ModelError, fft.SpectrumError, OSError) as error:
        print(f"level_sweep.py: {error}", file=sys.stderr)
        return 1

    print(f"table = {table}")
    for corner, figures in summary.items():
        print(f"{corner}: {plot_data.summary_words(figures)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
