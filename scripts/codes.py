#!/usr/bin/env python3
"""Read the codes of a whole-circuit run and print the bench figures."""

import argparse
import math
import os
import sys

# The code bits change within 0.1 ns of valid's rise, so a code is read soon after it loads and
# a deck can stop just after its last code.
SETTLE_NS = 25.0
CODE_BITS = [f"v(code{bit})" for bit in range(7, -1, -1)]
COLUMNS = ["v(pd)", "v(valid)", *CODE_BITS, "v(vinp_src)", "v(vinn_src)", "v(vddd)"]


class RecordError(Exception):
    pass


def read_record(path):
    """Read an ngspice wrdata file written with wr_singlescale and wr_vecnames."""
    try:
        with open(path) as handle:
            lines = [line.split() for line in handle if line.strip()]
    except OSError as error:
        raise RecordError(f"cannot read {path}: {error.strerror}")
    if not lines:
        raise RecordError(f"{path} is empty")
    header = lines[0]
    missing = [name for name in ["time", *COLUMNS] if name not in header]
    if missing:
        raise RecordError(f"{path} lacks the columns {', '.join(missing)}")
    record = {name: [] for name in header}
    for number, fields in enumerate(lines[1:], start=2):
        if len(fields) != len(header):
            raise RecordError(f"{path} line {number} has {len(fields)} fields, not {len(header)}")
        try:
            values = [float(field) for field in fields]
        except ValueError:
            raise RecordError(f"{path} line {number} is not numeric")
        for name, value in zip(header, values):
            record[name].append(value)
    times = record["time"]
    if len(times) < 2 or any(later <= earlier for earlier, later in zip(times, times[1:])):
        raise RecordError(f"{path} has no rising time axis")
    return record


def value_at(record, name, time):
    times = record["time"]
    if not times[0] <= time <= times[-1]:
        raise RecordError(f"{name} is wanted at {time * 1e9:.1f} ns, outside the record")
    low, high = 0, len(times) - 1
    while high - low > 1:
        middle = (low + high) // 2
        if times[middle] <= time:
            low = middle
        else:
            high = middle
    span = times[high] - times[low]
    share = (time - times[low]) / span
    return record[name][low] + share * (record[name][high] - record[name][low])


def crossing(record, name, threshold, rising, after=0.0):
    """First time after `after` at which the signal crosses the threshold in one direction."""
    times, values = record["time"], record[name]
    for index in range(1, len(times)):
        if times[index] <= after:
            continue
        before, now = values[index - 1], values[index]
        if (rising and before < threshold <= now) or (not rising and before > threshold >= now):
            share = (threshold - before) / (now - before)
            return times[index - 1] + share * (times[index] - times[index - 1])
    edge = "rising" if rising else "falling"
    raise RecordError(f"{name} has no {edge} edge through {threshold:.3f} V")


def read_codes(record, count, frame, settle, lead, lsb, vcm_code):
    """Codes and the ideal values for the first `count` valid frames.

    Each code is read `settle` after valid rises (and a frame later for the next
    one); it belongs to the input sampled `lead` before its register loaded.
    """
    logic_high = max(record["v(vddd)"])
    threshold = logic_high / 2
    pd_fall = crossing(record, "v(pd)", threshold, rising=False)
    valid_rise = crossing(record, "v(valid)", threshold, rising=True, after=pd_fall)
    codes, ideal = [], []
    for index in range(count):
        loaded = valid_rise + index * frame
        read = loaded + settle
        if read > record["time"][-1]:
            raise RecordError(f"the record ends after {index} of {count} valid codes")
        if value_at(record, "v(valid)", read) < threshold:
            raise RecordError(f"valid is low at code {index}")
        code = 0
        for name in CODE_BITS:
            level = value_at(record, name, read)
            if abs(level - threshold) < 0.25 * logic_high:
                raise RecordError(f"{name} is between levels ({level:.3f} V) at code {index}")
            code = 2 * code + (level > threshold)
        codes.append(code)
        sampled = loaded - lead
        vdiff = value_at(record, "v(vinp_src)", sampled) - value_at(record, "v(vinn_src)", sampled)
        ideal.append(vdiff / lsb + vcm_code)
    return pd_fall, valid_rise, codes, ideal


def wakeup_ns(pd_fall, valid_rise):
    """pd falling to the first valid code, in ns."""
    return (valid_rise - pd_fall) * 1e9


def half_rate_lsb(codes, ideal):
    """Half the difference between the mean errors of odd and even codes, counted from 1."""
    if len(codes) < 2 or len(codes) % 2:
        raise RecordError(f"{len(codes)} codes do not split into odd and even halves")
    errors = [code - wanted for code, wanted in zip(codes, ideal)]
    odd, even = errors[0::2], errors[1::2]
    return (sum(odd) / len(odd) - sum(even) / len(even)) / 2


def moving_average(values, length):
    return [sum(values[start:start + length]) / length for start in range(len(values) - length + 1)]


def count_argument(text):
    """A count of codes, also as signoff passes a parameter (256.0)."""
    try:
        value = float(text)
    except ValueError:
        raise argparse.ArgumentTypeError(f"{text!r} is not a count")
    if value != int(value) or value < 1:
        raise argparse.ArgumentTypeError(f"{text!r} is not a positive whole count")
    return int(value)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("mode", choices=["wake", "offset", "sine", "spectrum"])
    parser.add_argument("--record", default=None, help="wrdata file (default: codes.txt in $SIGNOFF_DIR)")
    parser.add_argument("--codes", type=count_argument, default=None, help="valid codes to read (16)")
    parser.add_argument("--frame-ns", type=float, default=500.0)
    parser.add_argument("--settle-ns", type=float, default=SETTLE_NS, help="read delay after the code loads")
    parser.add_argument("--lead-ns", type=float, default=19 * 500.0 / 24,
                        help="sampling instant (h3) before the code loads (h22)")
    parser.add_argument("--vref", type=float, default=1.5)
    parser.add_argument("--average", type=int, default=8, help="moving-average length for sine")
    args = parser.parse_args(argv)

    path = args.record or os.path.join(os.environ.get("SIGNOFF_DIR", "."), "codes.txt")
    count = args.codes or 16
    lsb = 2 * args.vref / 256
    # code c stands for inputs around c - 127.5 LSB, because the dummy step centres the residue
    vcm_code = 127.5
    try:
        record = read_record(path)
        pd_fall, valid_rise, codes, ideal = read_codes(
            record, count, args.frame_ns * 1e-9, args.settle_ns * 1e-9, args.lead_ns * 1e-9, lsb, vcm_code)
        if args.mode == "sine" and count < 2 * args.average:
            raise RecordError(f"{count} codes are too few for an average of {args.average}")
        half_rate = half_rate_lsb(codes, ideal)
    except RecordError as error:
        print(f"codes.py: {error}", file=sys.stderr)
        return 1

    print("codes: " + " ".join(str(code) for code in codes))
    mean_error = sum(codes) / count - sum(ideal) / count
    if args.mode == "wake":
        print(f"wakeup_ns = {wakeup_ns(pd_fall, valid_rise):.2f}")
        print(f"mean_error_lsb = {mean_error:.4f}")
        print(f"half_rate_lsb = {half_rate:.4f}")
        print(f"code_low = {min(codes)}")
        print(f"code_high = {max(codes)}")
    elif args.mode == "offset":
        print(f"offset_lsb = {mean_error:.4f}")
        print(f"half_rate_lsb = {half_rate:.4f}")
    elif args.mode == "spectrum":
        print(f"half_rate_lsb = {half_rate:.4f}")
        print(f"code_low = {min(codes)}")
        print(f"code_high = {max(codes)}")
    else:
        errors = [measured - wanted for measured, wanted in
                  zip(moving_average(codes, args.average), moving_average(ideal, args.average))]
        print(f"error_rms_lsb = {math.sqrt(sum(error * error for error in errors) / len(errors)):.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
