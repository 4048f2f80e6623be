#!/usr/bin/env python3
"""Data behind the datasheet plots (numpy only; scripts/datasheet_plots.py draws them).

Input levels, the level sweep's table, its peak and break level, the worst corner, power spectra of
code records, the card-spread histogram and the wake-up waveform. Every reader raises PlotDataError
with the file and what is wrong.
"""

import glob
import math
import os
import statistics

import numpy as np

import codes as wake_codes
import fft

VREF = 1.5
# one conversion, 24 half cycles of the 24 MHz clock
FRAME_NS = 500.0
SAMPLE_RATE_HZ = 1e9 / FRAME_NS
CORNERS = ("tt", "ss_cold", "ff_hot")
RECORD_CORNERS = ("tt", "ss_cold")
LIMIT_DB = 66.0
# the level sweep's trend: slope 1 dB/dB (input-independent noise) fitted at and below this level
FIT_MAX_DBFS = -20.0
BREAK_DROP_DB = 3.0
TABLE_COLUMNS = ("corner", "level_dbfs", "signal_dbfs", "sndr_db", "sfdr_db")
# wake-up: code read a half frame after valid rises, as scripts/codes.py reads it
SETTLE_NS = 250.0


class PlotDataError(Exception):
    pass


# ---- input levels and the level sweep -------------------------------------------------------------

def level_dbfs(amplitude, vref=VREF):
    """Input level of a differential tone of peak `amplitude` volts; full scale is a peak of vref."""
    if not amplitude > 0 or not vref > 0:
        raise PlotDataError(f"amplitude {amplitude} V and vref {vref} V must both be positive")
    return 20.0 * math.log10(amplitude / vref)


def amplitude(level, vref=VREF):
    """Peak differential amplitude in volts of a tone at `level` dBFS."""
    return vref * 10.0 ** (level / 20.0)


def sweep_levels(low=-60.0, steps=((-6.0, 3.0), (-3.0, 0.5), (-1.0, 0.25), (0.0, 0.05))):
    """Levels from `low` up to 0 dBFS: each (up_to, step) pair steps up to its level, so the steps
    can grow finer towards full scale, where the loop breaks."""
    levels, start = [], low
    for up_to, step in steps:
        if not start < up_to or not step > 0:
            raise PlotDataError(f"levels from {start} to {up_to} dBFS in steps of {step} do not rise")
        count = int(round((up_to - start) / step))
        if abs(start + count * step - up_to) > 1e-9:
            raise PlotDataError(f"steps of {step} dB do not reach {up_to} dBFS from {start} dBFS")
        levels += [start + index * step for index in range(count)]
        start = up_to
    levels.append(start)
    return [round(level, 4) for level in levels]


def _curve(levels, sndr):
    levels = np.asarray(levels, dtype=float)
    sndr = np.asarray(sndr, dtype=float)
    if levels.ndim != 1 or levels.shape != sndr.shape or len(levels) < 2:
        raise PlotDataError(f"{levels.size} levels and {sndr.size} SNDR values do not form one curve")
    if not np.all(np.isfinite(levels)) or not np.all(np.isfinite(sndr)):
        raise PlotDataError("the curve holds a value that is not a finite number")
    if np.any(np.diff(levels) <= 0):
        raise PlotDataError("the levels do not rise strictly")
    return levels, sndr


def trend_offset(levels, sndr, fit_max=FIT_MAX_DBFS):
    """SNDR minus level, the median over the levels at or below fit_max: the trend is level + offset."""
    levels, sndr = _curve(levels, sndr)
    low = levels <= fit_max
    if np.count_nonzero(low) < 3:
        raise PlotDataError(f"{np.count_nonzero(low)} levels at or below {fit_max} dBFS, 3 are needed for the trend")
    return float(np.median(sndr[low] - levels[low]))


def peak(levels, sndr):
    """(level, SNDR) of the highest SNDR; the lower level wins a tie."""
    levels, sndr = _curve(levels, sndr)
    index = int(np.argmax(sndr))
    return float(levels[index]), float(sndr[index])


def break_level(levels, sndr, fit_max=FIT_MAX_DBFS, drop=BREAK_DROP_DB):
    """Lowest level above the fit range at which SNDR falls `drop` dB below the trend, interpolated
    between the sweep's points; None when it never does within the sweep."""
    levels, sndr = _curve(levels, sndr)
    shortfall = levels + trend_offset(levels, sndr, fit_max) - sndr
    above = np.flatnonzero(levels > fit_max)
    for index in above:
        if shortfall[index] >= drop:
            before = index - 1
            if index == 0 or shortfall[before] >= drop:
                return float(levels[index])
            share = (drop - shortfall[before]) / (shortfall[index] - shortfall[before])
            return float(levels[before] + share * (levels[index] - levels[before]))
    return None


def worst_corner(figures):
    """Corner with the lowest SNDR of a {corner: SNDR} mapping; equal lowest values go to the first."""
    if not figures:
        raise PlotDataError("no corners to pick the worst from")
    for corner, value in figures.items():
        if not isinstance(value, (int, float)) or not math.isfinite(value):
            raise PlotDataError(f"SNDR at {corner} is {value!r}, not a finite number")
    return min(figures, key=lambda corner: figures[corner])


def write_table(rows, path, source=""):
    """The level sweep as text: one row per corner and level (TABLE_COLUMNS), then a summary per corner."""
    with open(path, "w") as handle:
        handle.write("# SNDR against input level, model, noise on, fixed seed, 4096 points, OSR 8"
                     + (f"; {source}" if source else "") + "\n")
        handle.write("# " + " ".join(TABLE_COLUMNS) + "\n")
        for row in rows:
            handle.write(f"{row['corner']} {row['level_dbfs']:.2f} {row['signal_dbfs']:.2f} "
                         f"{row['sndr_db']:.2f} {row['sfdr_db']:.2f}\n")
        for corner, figures in summarise(rows).items():
            handle.write(f"# {corner}: {summary_words(figures)}\n")


def read_table(path):
    """Rows of a table that write_table wrote, as dicts."""
    try:
        with open(path) as handle:
            lines = handle.read().splitlines()
    except OSError as error:
        raise PlotDataError(f"cannot read {path}: {error.strerror} (scripts/level_sweep.py writes it)")
    rows = []
    for number, line in enumerate(lines, start=1):
        if not line.strip() or line.startswith("#"):
            continue
        fields = line.split()
        if len(fields) != len(TABLE_COLUMNS):
            raise PlotDataError(f"{path} line {number} has {len(fields)} fields, not {len(TABLE_COLUMNS)}")
        try:
            numbers = [float(field) for field in fields[1:]]
        except ValueError:
            raise PlotDataError(f"{path} line {number} is not 'corner level signal sndr sfdr' in numbers")
        rows.append(dict(zip(TABLE_COLUMNS, [fields[0], *numbers])))
    if not rows:
        raise PlotDataError(f"{path} holds no rows")
    return rows


def curves(rows):
    """{corner: (levels, SNDR)} with rising levels, corners in the order they first appear."""
    found = {}
    for row in rows:
        found.setdefault(row["corner"], []).append((row["level_dbfs"], row["sndr_db"]))
    result = {}
    for corner, points in found.items():
        points.sort()
        levels = [level for level, _ in points]
        if len(set(levels)) != len(levels):
            raise PlotDataError(f"{corner} has a level twice")
        result[corner] = (levels, [value for _, value in points])
    return result


def summarise(rows, fit_max=FIT_MAX_DBFS, drop=BREAK_DROP_DB):
    """Peak and break level per corner."""
    result = {}
    for corner, (levels, sndr) in curves(rows).items():
        peak_level, peak_sndr = peak(levels, sndr)
        result[corner] = {"peak_db": peak_sndr, "peak_dbfs": peak_level,
                          "trend_offset_db": trend_offset(levels, sndr, fit_max),
                          "break_dbfs": break_level(levels, sndr, fit_max, drop)}
    return result


def summary_words(figures):
    where = "above the sweep" if figures["break_dbfs"] is None else f"{figures['break_dbfs']:.2f} dBFS"
    return (f"peak {figures['peak_db']:.2f} dB at {figures['peak_dbfs']:.2f} dBFS, "
            f"trend level + {figures['trend_offset_db']:.2f} dB, {BREAK_DROP_DB:g} dB below the trend at {where}")


# ---- spectra --------------------------------------------------------------------------------------

def power_spectrum(codes, coherent=False, points=None):
    """One-sided power of the last `points` codes in dBFS per bin, scaled as scripts/fft.py scales it
    (a tone's lobe sums to its power); bins 0 to points/2. Windowed (Blackman-Harris) unless coherent."""
    values = np.asarray(codes, dtype=float)
    if values.ndim != 1 or values.size < 2:
        raise PlotDataError("codes must form one record of two or more")
    if points is None:
        points = values.size if coherent else fft.DEFAULT_POINTS
    if values.size < points:
        raise PlotDataError(f"{values.size} codes, but {points} are needed")
    samples = values[values.size - points:]
    samples = samples - samples.mean()
    window = np.ones(points) if coherent else fft.blackman_harris(points)
    power = np.abs(np.fft.rfft(samples * window)) ** 2 * 2 / (points * np.sum(window ** 2))
    power[0] /= 2
    if points % 2 == 0:
        power[-1] /= 2
    with np.errstate(divide="ignore"):
        return 10.0 * np.log10(power / fft.FULL_SCALE_POWER)


def bin_hz(points, sample_rate=SAMPLE_RATE_HZ):
    return sample_rate / points


def read_record(path):
    try:
        return fft.read_codes(path)
    except fft.SpectrumError as error:
        raise PlotDataError(str(error))


def record_sndr(codes, coherent=False):
    try:
        return fft.spectrum(codes, coherent=coherent)
    except fft.SpectrumError as error:
        raise PlotDataError(str(error))


def find_params(plots_dir, corner):
    """model_params.txt that the model bench at the corner left under plots_dir/model_<corner>."""
    found = sorted(glob.glob(os.path.join(plots_dir, f"model_{corner}", "spec", "model", "*", "model_params.txt")))
    if not found:
        raise PlotDataError(f"no model parameters at {corner} under {plots_dir}/model_{corner} "
                            "(scripts/plots_runs.sh runs the model bench there)")
    if len(found) > 1:
        raise PlotDataError(f"{len(found)} parameter files at {corner} under {plots_dir}/model_{corner}")
    return found[0]


def bench_record(params_path):
    """The model bench's 4096-point record with all noise, beside its parameter file."""
    path = os.path.join(os.path.dirname(params_path), "noise_all.codes")
    if not os.path.exists(path):
        raise PlotDataError(f"the model bench left no {path}")
    return path


def transistor_records(build_dir):
    """{corner: (transistor record, model record)} of the 256-code spectrum records in build/spectrum."""
    result = {}
    for corner in RECORD_CORNERS:
        pattern = os.path.join(build_dir, "spectrum", corner, "spec", "spectrum", "*", "post.log")
        found = sorted(glob.glob(pattern))
        model = os.path.join(build_dir, "spectrum", f"model_{corner}.codes")
        if not found or not os.path.exists(model):
            missing = pattern if not found else model
            raise PlotDataError(f"no transistor spectrum record at {corner} ({missing} is missing); "
                                "`make spectrum-runs` makes them")
        if len(found) > 1:
            raise PlotDataError(f"{pattern} names {len(found)} records")
        result[corner] = (found[0], model)
    return result


# ---- card spread ----------------------------------------------------------------------------------

def read_card_spread(path):
    """(seed, SNDR) pairs from build/card_spread/results.txt."""
    try:
        with open(path) as handle:
            lines = handle.read().splitlines()
    except OSError as error:
        raise PlotDataError(f"cannot read {path}: {error.strerror}; `make card-spread` makes it")
    results = []
    for number, line in enumerate(lines, start=1):
        if not line.strip() or line.startswith("#"):
            continue
        fields = line.split()
        try:
            if len(fields) != 2:
                raise ValueError
            seed, value = int(fields[0]), float(fields[1])
        except ValueError:
            raise PlotDataError(f"{path} line {number} is not 'seed sndr_db'")
        if not math.isfinite(value):
            raise PlotDataError(f"{path} line {number}: SNDR {fields[1]} is not finite")
        results.append((seed, value))
    if not results:
        raise PlotDataError(f"{path} holds no draws")
    return results


def spread_figures(results, limit=LIMIT_DB):
    values = [value for _, value in results]
    if not values:
        raise PlotDataError("no draws")
    worst_seed, worst = min(results, key=lambda pair: pair[1])
    return {"draws": len(values), "median_db": statistics.median(values), "worst_db": worst,
            "worst_seed": worst_seed, "under_limit": sum(1 for value in values if value < limit)}


def histogram(values, width=0.5):
    """Counts and edges on a grid of `width` dB that holds every value."""
    values = np.asarray(values, dtype=float)
    if values.size == 0 or not width > 0:
        raise PlotDataError("a histogram needs values and a positive width")
    low = math.floor(values.min() / width) * width
    high = math.floor(values.max() / width) * width + width
    edges = np.arange(low, high + width / 2, width)
    counts, edges = np.histogram(values, bins=edges)
    return counts, edges


# ---- wake-up waveform -----------------------------------------------------------------------------

def find_wake_record(plots_dir):
    found = sorted(glob.glob(os.path.join(plots_dir, "wake", "spec", "wake", "*", "codes.txt")))
    if not found:
        raise PlotDataError(f"no wake run under {plots_dir}/wake (scripts/plots_runs.sh runs it)")
    if len(found) > 1:
        raise PlotDataError(f"{len(found)} wake records under {plots_dir}/wake")
    return found[0]


def wake_waveform(path, settle_ns=SETTLE_NS):
    """Time, pd, valid and the code at every point of a wake run, with pd's fall, valid's first rise
    after it (the first valid code) and that code, read `settle_ns` after the rise."""
    try:
        record = wake_codes.read_record(path)
        threshold = max(record["v(vddd)"]) / 2
        pd_fall = wake_codes.crossing(record, "v(pd)", threshold, rising=False)
        valid_rise = wake_codes.crossing(record, "v(valid)", threshold, rising=True, after=pd_fall)
        read_at = valid_rise + settle_ns * 1e-9
        first_code = 0
        for name in wake_codes.CODE_BITS:
            first_code = 2 * first_code + (wake_codes.value_at(record, name, read_at) > threshold)
    except wake_codes.RecordError as error:
        raise PlotDataError(f"{path}: {error}")
    bits = np.array([record[name] for name in wake_codes.CODE_BITS]) > threshold
    code = (bits * (2 ** np.arange(7, -1, -1))[:, None]).sum(axis=0)
    return {"time": np.array(record["time"]), "pd": np.array(record["v(pd)"]),
            "valid": np.array(record["v(valid)"]), "code": code, "threshold": threshold,
            "pd_fall": pd_fall, "valid_rise": valid_rise, "wakeup": valid_rise - pd_fall,
            "first_code": first_code, "first_code_at": read_at}
