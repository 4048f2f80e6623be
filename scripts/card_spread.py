#!/usr/bin/env python3
"""Model SNDR over draws of the kit's model-card MIM spread for every CDAC capacitor half."""

import argparse
import math
import os
import statistics
import sys
from concurrent.futures import ThreadPoolExecutor

import numpy as np

import fft
import model_run

# cap_mim_m3_1 model card: 2.8 % over sqrt(W L MF), W = L = 2 um for one unit
CARD_SIGMA = 0.028
UNIT_AREA_UM2 = 4.0
UNITS = model_run.UNITS
POINTS = 4096
TONE_BIN = 31
LIMIT_DB = 66.0


class SpreadError(Exception):
    pass


def read_params(path):
    try:
        params = model_run.read_params(path)
    except model_run.ModelError as error:
        raise SpreadError(str(error))
    missing = [f"step_{side}_{half}_{cap}" for side in "pn" for half in "sr" for cap in UNITS
               if f"step_{side}_{half}_{cap}" not in params]
    if missing:
        raise SpreadError(f"{path} lacks {', '.join(missing[:4])}")
    return params


def draw(params, seed):
    """One draw: every half's step scaled by its own card deviation. The model takes its input gain
    from the steps, and the recorded k_in follows them."""
    generator = np.random.default_rng(seed)
    drawn = dict(params)
    total = 0.0
    for side in "pn":
        for half in "sr":
            for cap, units in UNITS.items():
                name = f"step_{side}_{half}_{cap}"
                sigma = CARD_SIGMA / math.sqrt(UNIT_AREA_UM2 * units)
                drawn[name] = params[name] * (1.0 + sigma * generator.standard_normal())
                total += drawn[name]
    if "k_in" in params:
        drawn["k_in"] = params["k_in"] * total / sum(params[f"step_{side}_{half}_{cap}"]
                                                      for side in "pn" for half in "sr" for cap in UNITS)
    return drawn


def summary(results, limit=LIMIT_DB):
    """Worst, median and share under the limit of (seed, SNDR) pairs."""
    if not results:
        raise SpreadError("no draws")
    values = [value for _, value in results]
    worst_seed, worst = min(results, key=lambda pair: pair[1])
    return {"draws": len(values), "worst_db": worst, "worst_seed": worst_seed,
            "median_db": statistics.median(values),
            "share_under": sum(1 for value in values if value < limit) / len(values)}


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("params", help="nominal parameter file from the model bench")
    parser.add_argument("--draws", type=int, default=128)
    parser.add_argument("--jobs", type=int, default=8)
    parser.add_argument("--out", default="build/card_spread")
    args = parser.parse_args(argv)

    try:
        params = read_params(args.params)
        os.makedirs(args.out, exist_ok=True)
        vvp = model_run.bench()

        def one(seed):
            codes = model_run.run(vvp, draw(params, seed), args.out, f"draw{seed}", POINTS,
                                  amplitude=model_run.AMPLITUDE, tone_bin=TONE_BIN, points=POINTS)
            return seed, fft.spectrum(codes, coherent=False, points=POINTS).sndr_db

        with ThreadPoolExecutor(max_workers=args.jobs) as pool:
            results = list(pool.map(one, range(1, args.draws + 1)))
        figures = summary(results)
    except (SpreadError, model_run.ModelError, fft.SpectrumError, OSError) as error:
        print(f"card_spread.py: {error}", file=sys.stderr)
        return 1

    with open(os.path.join(args.out, "results.txt"), "w") as handle:
        handle.write(f"# seed sndr_db, model with the card spread, noise on, from {args.params}\n")
        for seed, value in results:
            handle.write(f"{seed} {value:.2f}\n")
    for name, value in figures.items():
        print(f"{name} = {value:.4g}" if isinstance(value, float) else f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
