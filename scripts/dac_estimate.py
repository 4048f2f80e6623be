#!/usr/bin/env python3
"""DAC weights from the top-plate steps of the dac_weights bench, and the SNDR
of an ideal second-order error-feedback loop around them."""

import argparse
import math
import os
import sys

import numpy as np

# Differential weights in LSB. The p side moves a capacitor up when the n side
# moves its mirror down, so a capacitor of U units steps U LSB. The dummy moves
# on the p side only and steps half an LSB.
ELEMENTS = 7
ELEMENT_LSB = 16
BITS_LSB = [8, 4, 2, 1]
BINARY_LSB = [64, 32, 16, 8, 4, 2, 1]
HALF_UNITS = 512

POINTS = 4096
SETTLE = 256
OSR = 8
TONE_BIN = 31
AMPLITUDE_DBFS = -1.0
FULL_SCALE = 127.5

# MIM mismatch per sqrt(um^2): the kit's reference model, and the combined
# model that the benches run, which draws once per instance whatever its copies
MISMATCH = {"reference": 0.028, "combined": 0.0047}
MIM_BIAS_UM = 0.15


class WeightError(Exception):
    pass


def layout(caps):
    """Nominal weights of capacitors caps-1 .. 0 and the arrangement that uses them."""
    if caps == ELEMENTS + len(BITS_LSB) + 1:
        return "dwa", [ELEMENT_LSB] * ELEMENTS + BITS_LSB + [0.5]
    if caps == len(BINARY_LSB) + 1:
        return "binary", BINARY_LSB + [0.5]
    raise WeightError(f"{caps} capacitors match no DAC arrangement (12 for rotated elements, 8 for binary)")


def read_steps(path):
    """Read lines 'SIDE HALF CAP STEP_V', SIDE p or n, HALF s (vss half raised) or r (vref half lowered)."""
    try:
        with open(path) as handle:
            lines = [line.split() for line in handle if line.strip() and not line.startswith("#")]
    except OSError as error:
        raise WeightError(f"cannot read {path}: {error.strerror}")
    if not lines:
        raise WeightError(f"{path} holds no steps")
    steps = {}
    for number, fields in enumerate(lines, start=1):
        if len(fields) != 4 or fields[0] not in ("p", "n") or fields[1] not in ("s", "r"):
            raise WeightError(f"{path} step {number} reads {' '.join(fields)!r}, not 'SIDE HALF CAP STEP_V'")
        try:
            cap, step = int(fields[2]), float(fields[3])
        except ValueError:
            raise WeightError(f"{path} step {number} is not numeric")
        if not math.isfinite(step):
            raise WeightError(f"{path} step {number} is not finite")
        key = (fields[0], fields[1], cap)
        if key in steps:
            raise WeightError(f"{path} gives side {key[0]} half {key[1]} capacitor {cap} twice")
        if (step > 0) != (fields[1] == "s") or step == 0:
            raise WeightError(f"{path} step {number} has the wrong sign for the {fields[1]} half")
        steps[key] = abs(step)
    caps = 1 + max(key[2] for key in steps)
    missing = [f"{side} {half} {cap}" for side in "pn" for half in "sr" for cap in range(caps)
               if (side, half, cap) not in steps]
    if missing:
        raise WeightError(f"{path} lacks the steps {', '.join(missing)}")
    return steps, caps


def weights_from_steps(steps, caps):
    """Differential up and down weights in LSB, highest capacitor first, scaled so that the halves
    add up to their nominal total (a gain error does not matter to the loop)."""
    unit = sum(steps.values()) / HALF_UNITS
    up, down = [], []
    for cap in range(caps - 1, -1, -1):
        if cap == 0:
            up.append(steps["p", "s", 0] / (2 * unit))
            down.append(steps["p", "r", 0] / (2 * unit))
        else:
            up.append((steps["p", "s", cap] + steps["n", "r", cap]) / (2 * unit))
            down.append((steps["p", "r", cap] + steps["n", "s", cap]) / (2 * unit))
    return np.array(up), np.array(down)


def worst_error(up, down, nominal):
    """Largest weight error in LSB, its signed value and its capacitor (numbered as in the schematic)."""
    errors = np.concatenate([up - nominal, down - nominal])
    index = int(np.argmax(np.abs(errors)))
    caps = len(nominal)
    return abs(errors[index]), float(errors[index]), caps - 1 - index % caps


class Sar:
    """The SAR quantiser with actual weights, and for rotated elements the controller's selection."""

    def __init__(self, up, down, arrangement, rotation="dwa"):
        self.arrangement = arrangement
        self.rotation = rotation
        self.up = np.asarray(up, float)
        self.down = np.asarray(down, float)
        self.pointer = 0

    def convert(self, value):
        """Return the code and the analog value that the DAC actually reached."""
        if self.arrangement == "binary":
            bits, level = [], 0.0
            for up, down in zip(self.up, self.down):
                bit = value > level
                level += up if bit else -down
                bits.append(bit)
            return int("".join("1" if bit else "0" for bit in bits), 2), level

        element = [(self.pointer + offset) % ELEMENTS for offset in range(ELEMENTS)]
        level = 0.0
        first = value > level
        if first:
            level += self.up[element[0:4]].sum()
            rest = 4
        else:
            level -= self.down[element[3:7]].sum()
            rest = 0
        second = value > level
        if second:
            level += self.up[element[rest:rest + 2]].sum()
            last = rest + 2
        else:
            level -= self.down[element[rest + 1:rest + 3]].sum()
            last = rest
        third = value > level
        level += self.up[element[last]] if third else -self.down[element[last]]
        moved_up = 4 * first + 2 * second + third

        bits = []
        for up, down in zip(self.up[ELEMENTS:], self.down[ELEMENTS:]):
            bit = value > level
            level += up if bit else -down
            bits.append(bit)
        if self.rotation == "dwa":
            self.pointer = (self.pointer + moved_up) % ELEMENTS
        elif self.rotation == "step":
            self.pointer = (self.pointer + 1) % ELEMENTS
        low = int("".join("1" if bit else "0" for bit in bits), 2)
        return (moved_up << len(bits)) | low, level


def run_loop(sar, points=POINTS, settle=SETTLE, tone_bin=TONE_BIN, dbfs=AMPLITUDE_DBFS):
    """Second-order error feedback, NTF (1 - z^-1)^2; returns the ideal-weight output in LSB."""
    amplitude = FULL_SCALE * 10 ** (dbfs / 20)
    total = points + settle
    time = np.arange(total)
    inputs = amplitude * np.sin(2 * np.pi * tone_bin * (time - settle) / points)
    outputs = np.empty(total)
    last, before = 0.0, 0.0
    for index in range(total):
        value = inputs[index] - 2 * last + before
        code, level = sar.convert(value)
        before, last = last, level - value
        outputs[index] = code - FULL_SCALE
    return outputs[settle:]


def sndr(outputs, tone_bin=TONE_BIN, osr=OSR):
    """In-band SNDR in dB with a Hann window; the tone takes three bins either side, DC three bins."""
    points = len(outputs)
    window = np.hanning(points)
    power = np.abs(np.fft.rfft(outputs * window)) ** 2
    band = points // (2 * osr)
    if not 3 + 3 < tone_bin < band - 3:
        raise WeightError(f"tone bin {tone_bin} is not well inside the band of {band} bins")
    signal = power[tone_bin - 3:tone_bin + 4].sum()
    noise = power[3:band + 1].sum() - signal
    return 10 * math.log10(signal / noise)


def estimate(up, down, arrangement, rotation="dwa"):
    return sndr(run_loop(Sar(up, down, arrangement, rotation)))


def draw(nominal, unit_um, seed, model="reference"):
    """Weights of one mismatch sample: one draw per half instance."""
    rng = np.random.default_rng(seed)
    units = list(nominal[:-1]) + [2 * nominal[-1]]
    ups, downs = [], []
    for index, count in enumerate(units):
        if model == "reference":
            sigma = MISMATCH[model] / math.sqrt(unit_um ** 2 * count)
        else:
            sigma = MISMATCH[model] / (unit_um + MIM_BIAS_UM)
        halves = count * (1 + sigma * rng.standard_normal(4))
        if index == len(units) - 1:
            ups.append(halves[0] / 2)
            downs.append(halves[1] / 2)
        else:
            ups.append((halves[0] + halves[2]) / 2)
            downs.append((halves[1] + halves[3]) / 2)
    return np.array(ups), np.array(downs)


def study(draws, seed, model):
    """Worst and median estimate over seeded draws for the candidate arrangements."""
    cases = [("binary 2 um", "binary", "dwa", 2.0), ("binary 3 um", "binary", "dwa", 3.0),
             ("binary 4 um", "binary", "dwa", 4.0),
             ("elements, no rotation", "dwa", "none", 2.0), ("elements, rotate by one", "dwa", "step", 2.0),
             ("elements, data-weighted", "dwa", "dwa", 2.0)]
    for label, arrangement, rotation, unit_um in cases:
        nominal = BINARY_LSB + [0.5] if arrangement == "binary" else [ELEMENT_LSB] * ELEMENTS + BITS_LSB + [0.5]
        values = [estimate(*draw(nominal, unit_um, seed + sample, model), arrangement, rotation)
                  for sample in range(draws)]
        print(f"{label}: worst {min(values):.1f} dB, median {float(np.median(values)):.1f} dB over {draws} draws")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--steps", default=None, help="step file (default: dac_steps.txt in $SIGNOFF_DIR)")
    parser.add_argument("--study", type=int, default=0, metavar="DRAWS",
                        help="compare the arrangements over DRAWS seeded mismatch draws instead")
    parser.add_argument("--seed", type=int, default=1)
    parser.add_argument("--model", choices=sorted(MISMATCH), default="reference", help="mismatch model of the study")
    args = parser.parse_args(argv)
    if args.study:
        study(args.study, args.seed, args.model)
        return 0

    path = args.steps or os.path.join(os.environ.get("SIGNOFF_DIR", "."), "dac_steps.txt")
    try:
        steps, caps = read_steps(path)
        arrangement, nominal = layout(caps)
    except WeightError as error:
        print(f"dac_estimate.py: {error}", file=sys.stderr)
        return 1
    up, down = weights_from_steps(steps, caps)
    worst, signed, cap = worst_error(up, down, np.array(nominal, float))
    print(f"worst_error_lsb = {worst:.4f}")
    print(f"worst_error_signed_lsb = {signed:.4f}")
    print(f"worst_error_cap = {cap}")
    print(f"sndr_estimate_db = {estimate(up, down, arrangement):.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
