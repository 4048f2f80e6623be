#!/usr/bin/env python3
"""The model's codes from Icarus and from Verilator, compared code for code."""

import argparse
import os
import sys

import model_run


class PortError(Exception):
    pass


def compare(name, icarus, verilator):
    if len(icarus) != len(verilator):
        raise PortError(f"{name}: Icarus wrote {len(icarus)} codes and Verilator {len(verilator)}")
    for index, (first, second) in enumerate(zip(icarus, verilator)):
        if first != second:
            raise PortError(f"{name}: code {index} is {first} in Icarus and {second} in Verilator")


def moved(codes, reference):
    return sum(1 for code, other in zip(codes, reference) if code != other)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Run the model bench in both simulators and compare the codes.")
    parser.add_argument("--icarus", required=True, help="bench built by iverilog (.vvp)")
    parser.add_argument("--verilator", required=True, help="bench built by verilator --binary")
    parser.add_argument("--params", required=True, help="parameter file with nonzero noise sigmas")
    parser.add_argument("--codes", type=int, default=256)
    parser.add_argument("--seed", type=int, default=3, help="first seed; the next one is run too")
    parser.add_argument("--out", required=True, help="folder for the runs")
    args = parser.parse_args(argv)

    # a -1 dBFS tone in bin 5, as the spectrum records take it
    record = dict(amplitude=model_run.AMPLITUDE, tone_bin=5, points=args.codes)
    cases = [("noise_off", dict(noise=False)),
             (f"seed_{args.seed}", dict(seed=args.seed)),
             (f"seed_{args.seed + 1}", dict(seed=args.seed + 1))]
    results = {}
    try:
        params = model_run.read_params(args.params)
        os.makedirs(args.out, exist_ok=True)
        for name, options in cases:
            icarus = model_run.run(args.icarus, params, args.out, f"{name}_icarus", args.codes, **record, **options)
            verilator = model_run.run(args.verilator, params, args.out, f"{name}_verilator", args.codes,
                                      **record, **options)
            compare(name, icarus, verilator)
            results[name] = icarus

        # Without these the noise comparison would pass on a model that draws nothing or ignores its seed.
        off, first, second = (results[name] for name, _ in cases)
        if first == off:
            raise PortError(f"noise on gives the noise-off codes at seed {args.seed}")
        if first == second:
            raise PortError(f"seeds {args.seed} and {args.seed + 1} give the same codes")
    except (model_run.ModelError, PortError, OSError) as error:
        print(f"model_portable.py: {error}", file=sys.stderr)
        return 1

    for name, _ in cases:
        print(f"{name}: {args.codes} codes alike in Icarus and Verilator, {moved(results[name], off)} apart from noise off")
    return 0


if __name__ == "__main__":
    sys.exit(main())
