#!/usr/bin/env python3
"""Read a code record and print its in-band SNDR, SFDR and tone level."""

import argparse
import dataclasses
import math
import re
import sys

import numpy as np

CODE_MAX = 255
FULL_SCALE_POWER = 128.0 ** 2 / 2
DEFAULT_POINTS = 4096
DEFAULT_OSR = 8
BLACKMAN_HARRIS = (0.35875, 0.48829, 0.14128, 0.01168)
LOBE_BINS = 4
LEAK_SHARE = 0.9
OFFSET_STEPS = 200
INTEGER = re.compile(r"[+-]?[0-9]+")


class SpectrumError(Exception):
    pass


@dataclasses.dataclass
class Spectrum:
    sndr_db: float
    sfdr_db: float
    tone_bin: int
    signal_dbfs: float
    points: int
    signal_power: float
    noise_power: float
    band_dbc: dict


def parse_code(token, path, number):
    if not INTEGER.fullmatch(token):
        raise SpectrumError(f"{path} line {number}: {token!r} is not an integer code")
    code = int(token)
    if not 0 <= code <= CODE_MAX:
        raise SpectrumError(f"{path} line {number}: code {code} is outside 0..{CODE_MAX}")
    return code


def read_codes(path):
    """Codes from a run log with one `codes:` line, or from a file with one code per line."""
    try:
        with open(path) as handle:
            lines = handle.read().splitlines()
    except OSError as error:
        raise SpectrumError(f"cannot read {path}: {error.strerror}")
    except UnicodeDecodeError:
        raise SpectrumError(f"{path} is not a text file")

    # run log
    logged = [number for number, line in enumerate(lines, start=1) if line.lstrip().startswith("codes:")]
    if len(logged) > 1:
        raise SpectrumError(f"{path} line {logged[1]}: a second codes: line (the first is line {logged[0]})")
    if logged:
        number = logged[0]
        tokens = lines[number - 1].split(":", 1)[1].split()
        if not tokens:
            raise SpectrumError(f"{path} line {number}: the codes: line holds no codes")
        return [parse_code(token, path, number) for token in tokens]

    # one code per line
    codes = []
    for number, line in enumerate(lines, start=1):
        text = line.strip()
        if not text or text.startswith("#"):
            continue
        fields = text.split()
        if len(fields) > 1:
            raise SpectrumError(f"{path} line {number}: {len(fields)} fields where one code belongs")
        codes.append(parse_code(fields[0], path, number))
    if not codes:
        raise SpectrumError(f"{path} holds no codes")
    return codes


def blackman_harris(points):
    phase = 2 * np.pi * np.arange(points) / points
    return sum((-1) ** order * weight * np.cos(order * phase) for order, weight in enumerate(BLACKMAN_HARRIS))


def decibels(power, reference):
    if reference == 0:
        return math.inf
    if power == 0:
        return -math.inf
    return 10 * math.log10(power / reference)


def kernel(offsets, points):
    """Sum over the record of exp(j 2 pi x n / points) for each bin offset x (a Dirichlet kernel)."""
    offsets = np.asarray(offsets, dtype=float)
    whole = np.isclose(offsets, np.round(offsets), rtol=0, atol=1e-12)
    safe = np.where(whole, 0.5, offsets)
    ratio = np.sin(np.pi * safe) / np.sin(np.pi * safe / points)
    peak = np.where(np.round(offsets) % points == 0, float(points), 0.0)
    return np.where(whole, peak, np.exp(1j * np.pi * safe * (points - 1) / points) * ratio)


def tone_residual(bins, band, frequencies, points):
    """Power of the band's DFT left over after the best real tone at each of `frequencies` (bins).

    A sine of complex amplitude c gives X[b] = c D(f - b) + conj(c) D(-f - b), so c is a linear
    least-squares fit in two real unknowns for each frequency.
    """
    frequencies = np.atleast_1d(np.asarray(frequencies, dtype=float))[:, None]
    direct, image = kernel(frequencies - band, points), kernel(-frequencies - band, points)
    columns = [direct + image, 1j * (direct - image)]
    stacked = [np.concatenate([column.real, column.imag], axis=1) for column in columns]
    target = np.concatenate([bins.real, bins.imag])

    # normal equations, one 2 x 2 system a frequency
    a11 = np.sum(stacked[0] ** 2, axis=1)
    a12 = np.sum(stacked[0] * stacked[1], axis=1)
    a22 = np.sum(stacked[1] ** 2, axis=1)
    b1, b2 = stacked[0] @ target, stacked[1] @ target
    determinant = a11 * a22 - a12 ** 2
    x1 = (a22 * b1 - a12 * b2) / determinant
    x2 = (a11 * b2 - a12 * b1) / determinant
    return np.sum(target ** 2) - (x1 * b1 + x2 * b2)


def tone_offset(bins, band, tone, points):
    """Offset from the tone bin (within half a bin) that leaves the least power, and that power."""
    trials = np.linspace(-0.5, 0.5, OFFSET_STEPS + 1)
    best = int(np.argmin(tone_residual(bins, band, tone + trials, points)))

    # a fine grid between the best trial's neighbours
    fine = np.linspace(trials[max(best - 1, 0)], trials[min(best + 1, OFFSET_STEPS)], OFFSET_STEPS + 1)
    left = tone_residual(bins, band, tone + fine, points)
    best = int(np.argmin(left))
    return float(fine[best]), float(left[best])


def spectrum(codes, coherent=False, points=None, osr=DEFAULT_OSR):
    """In-band figures of the last `points` codes (by default 4096, or the whole record when coherent)."""
    values = np.asarray(codes, dtype=float)
    if values.ndim != 1:
        raise SpectrumError("codes must form one record")
    if points is None:
        points = len(values) if coherent else DEFAULT_POINTS
    if points < 1 or osr < 1:
        raise SpectrumError(f"points {points} and OSR {osr} must both be positive")
    if len(values) < points:
        raise SpectrumError(f"{len(values)} codes, but {points} are needed")

    # The windowed form keeps bins 0 to 3 out of the search, as the window
    # spreads what is left of DC over its own main lobe.
    edge = points // (2 * osr)
    first, lobe = (1, 0) if coherent else (LOBE_BINS, LOBE_BINS)
    if edge < first:
        raise SpectrumError(f"{points} points at OSR {osr} leave no band above DC")

    # one-sided power, scaled so that a lobe sums to the tone's power
    samples = values[len(values) - points:]
    samples = samples - samples.mean()
    window = np.ones(points) if coherent else blackman_harris(points)
    power = np.abs(np.fft.rfft(samples * window)) ** 2 * 2 / (points * np.sum(window ** 2))
    power[0] /= 2
    if points % 2 == 0:
        power[-1] /= 2

    # tone and its lobe
    tone = first + int(np.argmax(power[first:edge + 1]))
    low, high = max(tone - lobe, 1), min(tone + lobe, len(power) - 1)
    signal_power = float(power[low:high + 1].sum())
    if signal_power == 0:
        raise SpectrumError("the record holds no tone in the band")

    # in-band noise
    noise = np.zeros(len(power), dtype=bool)
    noise[first:edge + 1] = True
    noise[low:high + 1] = False
    noise_power = float(power[noise].sum())

    # A coherent record must hold whole periods of its tone. If a tone off its bin
    # explains most of what would be called in-band noise, the record is refused.
    if coherent and noise_power > 0:
        band = np.arange(first, edge + 1)
        bins = np.fft.rfft(samples)[band]
        offset, left = tone_offset(bins, band, tone, points)
        on_bin = float(tone_residual(bins, band, tone, points)[0])
        if left < (1 - LEAK_SHARE) * on_bin:
            raise SpectrumError(
                f"the tone lies {offset:+.3f} bins off bin {tone} and its leakage is "
                f"{100 * (1 - left / on_bin):.1f} % of the in-band noise: a coherent record "
                f"must hold whole periods of its tone")

    # largest spur, grouped like the tone
    spur_power = 0.0
    if noise.any():
        spur = int(np.flatnonzero(noise)[np.argmax(power[noise])])
        group = np.zeros(len(power), dtype=bool)
        group[max(spur - lobe, 0):spur + lobe + 1] = True
        spur_power = float(power[group & noise].sum())

    return Spectrum(
        sndr_db=decibels(signal_power, noise_power),
        sfdr_db=decibels(signal_power, spur_power),
        tone_bin=tone,
        signal_dbfs=decibels(signal_power, FULL_SCALE_POWER),
        points=points,
        signal_power=signal_power,
        noise_power=noise_power,
        band_dbc={int(index): decibels(float(power[index]), signal_power) for index in np.flatnonzero(noise)},
    )


def count_argument(text):
    """A whole positive count, also as signoff passes a parameter (4096.0)."""
    try:
        value = float(text)
    except ValueError:
        raise argparse.ArgumentTypeError(f"{text!r} is not a count")
    if not value.is_integer() or value < 1:
        raise argparse.ArgumentTypeError(f"{text!r} is not a positive whole count")
    return int(value)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("record", help="run log with a codes: line, or a file with one code per line")
    parser.add_argument("--coherent", action="store_true",
                        help="whole record, rectangular window, tone in a single bin")
    parser.add_argument("--points", type=count_argument, default=None,
                        help=f"last codes to analyse ({DEFAULT_POINTS}, or the whole record with --coherent)")
    parser.add_argument("--osr", type=count_argument, default=DEFAULT_OSR)
    parser.add_argument("--bins", action="store_true", help="also each in-band noise bin against the tone")
    args = parser.parse_args(argv)

    try:
        codes = read_codes(args.record)
    except SpectrumError as error:
        print(f"fft.py: {error}", file=sys.stderr)
        return 1
    try:
        result = spectrum(codes, args.coherent, args.points, args.osr)
    except SpectrumError as error:
        print(f"fft.py: {args.record}: {error}", file=sys.stderr)
        return 1

    print(f"sndr_db = {result.sndr_db:.2f}")
    print(f"sfdr_db = {result.sfdr_db:.2f}")
    print(f"tone_bin = {result.tone_bin}")
    print(f"signal_dbfs = {result.signal_dbfs:.2f}")
    print(f"points = {result.points}")
    if args.bins:
        for index, level in result.band_dbc.items():
            print(f"bin_{index}_dbc = {level:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
