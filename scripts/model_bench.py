#!/usr/bin/env python3
"""Model bench: block runs at the corner, then the model's SNDR for a -1 dBFS tone."""

import os
import sys

import fft
import model_params
import model_run

POINTS = 4096
TONE_BIN = 31


def sndr(vvp, params, workdir, name, vdd):
    codes = model_run.run(vvp, params, workdir, name, POINTS, amplitude=model_run.AMPLITUDE,
                          tone_bin=TONE_BIN, points=POINTS, vdd=vdd)
    return fft.spectrum(codes, coherent=False, points=POINTS)


def main():
    notes = []
    blocks = {}
    try:
        run = model_params.signoff_environment()
        workdir, vdd = run["workdir"], run["vdd"]
        params = model_params.measure(run["header"], run["netlist"], workdir, vdd, run["vddd"], notes, bench=blocks)
        model_run.write_params(params, os.path.join(workdir, "model_params.txt"))
        vvp = model_run.bench()

        # Each noise source alone, then none and all. A mismatch sample (signoff gives it a seed) is
        # judged on sndr_db only, so the sources alone are left to the nominal corners.
        alone = {}
        if not os.environ.get("SIGNOFF_SEED"):
            alone = {source: sndr(vvp, model_run.quiet(params, {source}), workdir, f"noise_{source}", vdd)
                     for source in model_run.NOISE_SOURCES}
        silent = sndr(vvp, model_run.quiet(params, set()), workdir, "noise_off", vdd)
        result = sndr(vvp, params, workdir, "noise_all", vdd)
    except (model_params.ParamError, model_run.ModelError, fft.SpectrumError, OSError) as error:
        print(f"model_bench.py: {error}", file=sys.stderr)
        return 1

    for name, value in params.items():
        print(f"param_{name} = {value:.6g}")
    for note in notes:
        print(f"* {note}")
    for name, value in blocks.items():
        print(f"{name} = {value:.4g}")
    for source, spectrum in alone.items():
        print(f"sndr_{source}_only_db = {spectrum.sndr_db:.2f}")
    print(f"sndr_noise_off_db = {silent.sndr_db:.2f}")
    print(f"sfdr_db = {result.sfdr_db:.2f}")
    print(f"signal_dbfs = {result.signal_dbfs:.2f}")
    print(f"sndr_db = {result.sndr_db:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
