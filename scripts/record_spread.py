#!/usr/bin/env python3
"""Spread of the in-band SNDR of one short coherent record: the model over many wake-up instants."""

import argparse
import os
import statistics
import sys

import fft
import model_run

FRAME_NS = 500.0
CLOCK_NS = 1e3 / 24


class SpreadError(Exception):
    pass


def read_params(path):
    try:
        return model_run.read_params(path)
    except model_run.ModelError as error:
        raise SpreadError(str(error))


def wake_instants(count, first_ns=30.0):
    """pd falling edges one clock cycle apart, which move the tone's phase against the frames."""
    return [first_ns + index * CLOCK_NS for index in range(count)]


def spread(values):
    if not values:
        raise SpreadError("no records")
    ordered = sorted(values)
    return {"records": len(ordered), "least_db": ordered[0], "median_db": statistics.median(ordered),
            "greatest_db": ordered[-1]}


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("params", help="parameter file from the model bench, or 'ideal' for the architecture's loop")
    parser.add_argument("--codes", type=int, default=256)
    parser.add_argument("--bin", type=int, default=5)
    parser.add_argument("--records", type=int, default=24)
    parser.add_argument("--noise", action="store_true", help="keep the noise sources (default: off)")
    parser.add_argument("--out", default="build/record_spread")
    args = parser.parse_args(argv)

    try:
        params = model_run.ideal_params() if args.params == "ideal" else read_params(args.params)
        if not args.noise:
            params = model_run.quiet(params, set())
        os.makedirs(args.out, exist_ok=True)
        vvp = model_run.bench()
        values = []
        for index, t_pd in enumerate(wake_instants(args.records)):
            codes = model_run.run(vvp, params, args.out, f"record{index}", args.codes,
                                  amplitude=model_run.AMPLITUDE, tone_bin=args.bin, points=args.codes,
                                  t_pd_ns=t_pd)
            values.append(fft.spectrum(codes, coherent=True).sndr_db)
        figures = spread(values)
    except (SpreadError, model_run.ModelError, fft.SpectrumError, OSError) as error:
        print(f"record_spread.py: {error}", file=sys.stderr)
        return 1
    print("sndr_db: " + " ".join(f"{value:.2f}" for value in values))
    for name, value in figures.items():
        print(f"{name} = {value:.2f}" if isinstance(value, float) else f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
