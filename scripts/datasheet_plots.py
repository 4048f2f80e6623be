#!/usr/bin/env python3
"""Draw the datasheet plots into doc/img from the runs in build/ (make plots).

The data come from scripts/plot_data.py (numpy only, tested); this script only draws, and it is the
only one that imports matplotlib (doc/requirements.txt). Every PNG names this script and its inputs
in its metadata. --check only looks for the inputs that other targets make.
"""

import argparse
import os
import sys

import numpy as np

import plot_data

GENERATOR = "scripts/datasheet_plots.py (make plots)"
COLOURS = {"tt": "#1f77b4", "ss_cold": "#2ca02c", "ff_hot": "#d62728"}
CORNER_WORDS = {"tt": "tt, 1.8 V, 27 C", "ss_cold": "ss, 1.71 V, -40 C", "ff_hot": "ff, 1.89 V, 85 C"}
DPI = 100
OSR = 8


def corner_words(corner):
    return CORNER_WORDS.get(corner, corner)


def save(figure, path, title, sources):
    """PNG of the figure in 128 colours (a plot needs no more, and it keeps the file small), with this
    script and the input files in its text chunks."""
    import io

    from PIL import Image, PngImagePlugin

    buffer = io.BytesIO()
    figure.savefig(buffer, format="png", dpi=DPI)
    buffer.seek(0)
    image = Image.open(buffer).convert("RGB").quantize(colors=128, method=Image.Quantize.MEDIANCUT,
                                                        dither=Image.Dither.NONE)
    info = PngImagePlugin.PngInfo()
    for key, value in (("Title", title), ("Software", GENERATOR),
                       ("Source", "; ".join(os.path.relpath(source) for source in sources))):
        info.add_text(key, value)
    image.save(path, format="PNG", optimize=True, pnginfo=info)
    print(f"wrote {path} ({os.path.getsize(path) / 1024:.0f} kB)")


def band_edge_khz():
    return plot_data.SAMPLE_RATE_HZ / (2 * OSR) / 1e3


def sndr_level(plt, table, out):
    rows = plot_data.read_table(table)
    curves = plot_data.curves(rows)
    summary = plot_data.summarise(rows)
    figure, (whole, top) = plt.subplots(1, 2, figsize=(9.0, 4.6), gridspec_kw={"width_ratios": [3, 2]})
    for corner, (levels, sndr) in curves.items():
        figures = summary[corner]
        where = "none" if figures["break_dbfs"] is None else f"{figures['break_dbfs']:.2f} dBFS"
        label = f"{corner_words(corner)}: peak {figures['peak_db']:.1f} dB, 3 dB below trend at {where}"
        for axes, size in ((whole, 3), (top, 2)):
            axes.plot(levels, sndr, "o-", color=COLOURS.get(corner), markersize=size, linewidth=1.1,
                      label=label if axes is whole else None)
        trend = np.array([min(levels), 0.0])
        top.plot(trend, trend + figures["trend_offset_db"], ":", color=COLOURS.get(corner), linewidth=1)
        if figures["break_dbfs"] is not None:
            top.axvline(figures["break_dbfs"], color=COLOURS.get(corner), linestyle="--", linewidth=0.8)
    whole.set_xlim(-62, 1)
    whole.set_xlabel("Input level (dBFS)")
    whole.set_ylabel("SNDR (dB), OSR 8")
    whole.set_title("Model, 4096 points, noise on, seed 1", fontsize=10)
    whole.grid(True, alpha=0.3)

    top.set_xlim(-3.1, 0.1)
    low = min(value for levels, sndr in curves.values() for level, value in zip(levels, sndr) if level >= -3)
    top.set_ylim(max(low - 3, 0), max(figures["peak_db"] for figures in summary.values()) + 3)
    top.set_xlabel("Input level (dBFS)")
    top.set_ylabel("SNDR (dB)")
    top.set_title("Near full scale. Dotted: trend (1 dB/dB);\ndashed: level where SNDR is 3 dB below it", fontsize=10)
    top.grid(True, alpha=0.3)
    figure.legend(fontsize=8, loc="lower center", ncol=2)
    figure.tight_layout(rect=(0, 0.1, 1, 1))
    save(figure, out, "VOLCAS SNDR against input level (model)", [table])
    plt.close(figure)
    return summary


def model_spectra(plt, plots_dir, out):
    records, figures = {}, {}
    for corner in plot_data.CORNERS:
        path = plot_data.bench_record(plot_data.find_params(plots_dir, corner))
        codes = plot_data.read_record(path)
        records[corner] = (path, codes)
        figures[corner] = plot_data.record_sndr(codes).sndr_db
    worst = plot_data.worst_corner(figures)
    shown = ["tt"] if worst == "tt" else ["tt", worst]
    figure, axes = plt.subplots(figsize=(8.0, 4.2))
    for corner in shown:
        path, codes = records[corner]
        level = plot_data.power_spectrum(codes)
        hz = plot_data.bin_hz(len(level) * 2 - 2)
        frequency = np.arange(1, len(level)) * hz / 1e3
        axes.plot(frequency, level[1:], color=COLOURS.get(corner), linewidth=0.7, alpha=0.85,
                  label=f"{corner_words(corner)}: SNDR {figures[corner]:.1f} dB"
                        + (" (worst corner)" if corner == worst and corner != "tt" else ""))
    axes.axvline(band_edge_khz(), color="k", linestyle="--", linewidth=0.8)
    axes.text(band_edge_khz() * 1.05, -20, "band edge\n(OSR 8)", fontsize=8)
    axes.set_xscale("log")
    axes.set_xlim(frequency[0], frequency[-1])
    axes.set_ylim(-150, 5)
    axes.set_xlabel("Frequency (kHz), 2 MS/s")
    axes.set_ylabel("Power per bin (dBFS)")
    axes.set_title("Model bench records: -1 dBFS tone in bin 31, 4096 points, Blackman-Harris, noise on, seed 1",
                   fontsize=10)
    axes.grid(True, which="both", alpha=0.25)
    axes.legend(fontsize=8, loc="lower right")
    figure.tight_layout()
    save(figure, out, "VOLCAS model spectrum at tt and the worst corner",
         [records[corner][0] for corner in shown])
    plt.close(figure)
    return figures, worst


def record_spectra(plt, build_dir, out):
    records = plot_data.transistor_records(build_dir)
    figure, panels = plt.subplots(1, len(records), figsize=(9.0, 4.0), sharey=True)
    figures = {}
    for axes, (corner, (transistor_path, model_path)) in zip(np.atleast_1d(panels), records.items()):
        shown = []
        for name, path, style in (("transistors", transistor_path, "o-"), ("model, noise off", model_path, "s--")):
            codes = plot_data.read_record(path)
            result = plot_data.record_sndr(codes, coherent=True)
            level = plot_data.power_spectrum(codes, coherent=True)
            frequency = np.arange(1, len(level)) * plot_data.bin_hz(len(codes)) / 1e3
            colour = COLOURS.get(corner) if name == "transistors" else "0.35"
            axes.plot(frequency, level[1:], style, color=colour, markersize=2.5, linewidth=0.8,
                      label=f"{name}: SNDR {result.sndr_db:.1f} dB")
            shown.append((name, result.sndr_db))
        figures[corner] = dict(shown)
        axes.axvline(band_edge_khz(), color="k", linestyle="--", linewidth=0.8)
        axes.set_xscale("log")
        axes.set_xlim(frequency[0] * 0.9, frequency[-1] * 1.1)
        axes.set_ylim(-125, 5)
        axes.set_xlabel("Frequency (kHz), 2 MS/s")
        axes.set_title(f"{corner_words(corner)}", fontsize=10)
        axes.grid(True, which="both", alpha=0.25)
        axes.legend(fontsize=8, loc="lower right")
    np.atleast_1d(panels)[0].set_ylabel("Power per bin (dBFS)")
    figure.suptitle("256-code records, -1 dBFS tone in bin 5, coherent, band edge dashed", fontsize=10)
    figure.tight_layout()
    save(figure, out, "VOLCAS transistor spectrum records with the model over the same record",
         [path for pair in records.values() for path in pair])
    plt.close(figure)
    return figures


def card_spread(plt, build_dir, out):
    path = os.path.join(build_dir, "card_spread", "results.txt")
    results = plot_data.read_card_spread(path)
    figures = plot_data.spread_figures(results)
    counts, edges = plot_data.histogram([value for _, value in results])
    figure, axes = plt.subplots(figsize=(7.0, 3.8))
    axes.bar(edges[:-1], counts, width=np.diff(edges), align="edge", color=COLOURS["tt"], edgecolor="white",
             label=f"{figures['draws']} draws: median {figures['median_db']:.1f} dB, worst {figures['worst_db']:.1f} dB")
    axes.axvline(plot_data.LIMIT_DB, color="r", linewidth=1.5,
                 label=f"limit {plot_data.LIMIT_DB:g} dB ({figures['under_limit']} draws under)")
    axes.axvline(figures["median_db"], color="k", linestyle=":", linewidth=1, label="median")
    axes.set_xlim(min(plot_data.LIMIT_DB, edges[0]) - 1, edges[-1] + 1)
    axes.set_xlabel("SNDR (dB), -1 dBFS, OSR 8, 4096 points")
    axes.set_ylabel("Draws per 0.5 dB")
    axes.set_title("Model at tt over the model card's MIM spread, noise on", fontsize=10)
    axes.grid(True, axis="y", alpha=0.3)
    axes.legend(fontsize=8, loc="upper left")
    figure.tight_layout()
    save(figure, out, "VOLCAS SNDR over the MIM card spread (model)", [path])
    plt.close(figure)
    return figures


def wake(plt, plots_dir, out):
    path = plot_data.find_wake_record(plots_dir)
    wave = plot_data.wake_waveform(path)
    us = wave["time"] * 1e6
    figure, (levels, code) = plt.subplots(2, 1, figsize=(8.0, 4.8), sharex=True,
                                          gridspec_kw={"height_ratios": [1, 1.3]})
    levels.plot(us, wave["pd"], color="#9467bd", linewidth=1.2, label="pd")
    levels.plot(us, wave["valid"], color="#ff7f0e", linewidth=1.2, label="valid")
    levels.set_ylabel("Voltage (V)")
    code.step(us, wave["code"], where="post", color=COLOURS["tt"], linewidth=1.0, label="code[7:0]")
    code.plot(wave["first_code_at"] * 1e6, wave["first_code"] + 14, "kv", markersize=6,
              label=f"first valid code: {wave['first_code']}")
    code.set_ylabel("Code")
    code.set_ylim(-5, 260)
    code.set_xlabel("Time (\u00b5s)")
    code.legend(fontsize=8, loc="center right")
    for axes in (levels, code):
        axes.axvline(wave["pd_fall"] * 1e6, color="0.5", linestyle=":", linewidth=1.2,
                     label=f"pd falls ({wave['pd_fall'] * 1e9:.0f} ns)" if axes is levels else None)
        axes.axvline(wave["valid_rise"] * 1e6, color="k", linestyle="--", linewidth=1,
                     label=f"first valid ({wave['valid_rise'] * 1e6:.3f} \u00b5s)" if axes is levels else None)
        axes.grid(True, alpha=0.3)
    levels.legend(fontsize=8, loc="center right")
    levels.set_title(f"Wake-up at tt, vdiff 0.3 V (transistors): first valid code {wave['wakeup'] * 1e9:.0f} ns "
                     "after pd falls", fontsize=10)
    code.set_xlim(0, us[-1])
    figure.tight_layout()
    save(figure, out, "VOLCAS wake-up at tt (transistor run)", [path])
    plt.close(figure)
    return wave


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--build", default="build", help="build folder with spectrum/ and card_spread/")
    parser.add_argument("--plots", default="build/plots", help="folder of the level sweep, model benches and wake run")
    parser.add_argument("--out", default="doc/img")
    parser.add_argument("--check", action="store_true", help="only look for the runs that other targets make")
    args = parser.parse_args(argv)

    try:
        plot_data.transistor_records(args.build)
        plot_data.read_card_spread(os.path.join(args.build, "card_spread", "results.txt"))
    except plot_data.PlotDataError as error:
        print(f"datasheet_plots.py: {error}", file=sys.stderr)
        return 1
    if args.check:
        return 0

    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    os.makedirs(args.out, exist_ok=True)
    try:
        levels = sndr_level(plt, os.path.join(args.plots, "sndr_level.txt"),
                            os.path.join(args.out, "volcas_sndr_level.png"))
        model, worst = model_spectra(plt, args.plots, os.path.join(args.out, "volcas_spectrum_model.png"))
        records = record_spectra(plt, args.build, os.path.join(args.out, "volcas_spectrum_records.png"))
        spread = card_spread(plt, args.build, os.path.join(args.out, "volcas_card_spread.png"))
        wave = wake(plt, args.plots, os.path.join(args.out, "volcas_wake.png"))
    except plot_data.PlotDataError as error:
        print(f"datasheet_plots.py: {error}", file=sys.stderr)
        return 1

    for corner, figures in levels.items():
        print(f"level sweep {corner}: {plot_data.summary_words(figures)}")
    for corner, value in model.items():
        print(f"model bench record {corner}: SNDR {value:.2f} dB")
    print(f"worst corner: {worst}")
    for corner, figures in records.items():
        print(f"record {corner}: " + ", ".join(f"{name} {value:.2f} dB" for name, value in figures.items()))
    print(f"card spread: {spread['draws']} draws, median {spread['median_db']:.2f} dB, worst {spread['worst_db']:.2f} dB "
          f"(seed {spread['worst_seed']}), {spread['under_limit']} under {plot_data.LIMIT_DB:g} dB")
    print(f"wake: pd falls at {wave['pd_fall'] * 1e9:.1f} ns, first valid at {wave['valid_rise'] * 1e9:.1f} ns "
          f"({wave['wakeup'] * 1e9:.1f} ns after pd), first code {wave['first_code']}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
