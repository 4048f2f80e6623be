#!/usr/bin/env python3
"""Build and run the real-number model and read its codes."""

import os
import subprocess

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
SOURCES = ["model/volcas_model_tb.sv", "model/volcas_model.sv", "rtl/volcas_ctrl.sv"]
VERILATED = os.path.join(ROOT, "build/verilator/volcas_model_tb")

# -1 dBFS, as the transistor sine benches drive it
AMPLITUDE = 0.891 * 1.5
NOISE_SOURCES = ["ktc", "cmp", "bf1", "bf2"]


class ModelError(Exception):
    pass


# CDAC capacitors in units, top element first
UNITS = {**{cap: 16 for cap in range(11, 4, -1)}, 4: 8, 3: 4, 2: 2, 1: 1, 0: 1}


def ideal_params(k=0.5):
    """Exact weights, unit gains and transfers, no offsets and no noise: the architecture's loop."""
    half_unit = 3 * k / 256 / 2
    params = {f"step_{side}_{half}_{cap}": UNITS[cap] * half_unit
              for side in "pn" for half in "sr" for cap in range(11, -1, -1)}
    params.update({name: 1.0 for name in ("g1_r", "g1_s1", "g2_r", "g2_s1", "g2_s2", "t1", "t2")})
    params.update({name: 0.0 for name in ("beta1", "beta2", "c1_ph0", "c1_ph1", "c2_ph0", "c2_ph1", "q1_ph0",
                                          "q1_ph1", "q2_ph0", "q2_ph1", "q1_reset", "q2_reset", "v_os",
                                          "sigma_ktc", "sigma_cmp", "sigma_bf1", "sigma_bf2")})
    return params


def build(workdir):
    """Compile the model bench into workdir and return the vvp file."""
    target = os.path.join(os.path.abspath(workdir), "volcas_model.vvp")
    command = ["iverilog", "-g2012", "-o", target, *(os.path.join(ROOT, source) for source in SOURCES)]
    done = subprocess.run(command, capture_output=True, text=True)
    if done.returncode != 0 or not os.path.exists(target):
        raise ModelError(f"iverilog could not build the model: {done.stderr.strip()[-400:]}")
    return target


def bench():
    """The model bench as Verilator builds it (make model).

    It gives the codes of the Icarus build (make test-model-portable) about fifty times faster,
    which the many 4096-point records of the sign-off benches need."""
    if not os.access(VERILATED, os.X_OK):
        raise ModelError(f"{VERILATED} is not built, run make model")
    return VERILATED


def quiet(params, keep):
    """The parameters with every noise source but those in keep set to zero."""
    return {name: (0.0 if name.startswith("sigma_") and name[6:] not in keep else value)
            for name, value in params.items()}


def read_params(path):
    """A parameter file of 'name value' lines, as the model bench writes it."""
    params = {}
    try:
        with open(path) as handle:
            for number, line in enumerate(handle, start=1):
                fields = line.split()
                if not fields:
                    continue
                if len(fields) != 2:
                    raise ModelError(f"{path} line {number} is not 'name value'")
                try:
                    params[fields[0]] = float(fields[1])
                except ValueError:
                    raise ModelError(f"{path} line {number} has no number")
    except OSError as error:
        raise ModelError(f"cannot read {path}: {error.strerror}")
    return params


def write_params(params, path):
    with open(path, "w") as handle:
        for name, value in params.items():
            handle.write(f"{name} {value}\n" if isinstance(value, str) else f"{name} {value:.9g}\n")


def run(simulation, params, workdir, name, codes, vdiff=0.0, amplitude=0.0, tone_bin=0, points=4096,
        t_pd_ns=30.0, vdd=1.8, seed=1, noise=True):
    """Run the model once and return its codes. Noise is on where params carry a sigma and noise is set.

    simulation is the bench built by Icarus (a .vvp file) or by Verilator (an executable)."""
    workdir = os.path.abspath(workdir)
    param_file = os.path.join(workdir, f"{name}.params")
    code_file = os.path.join(workdir, f"{name}.codes")
    write_params(params, param_file)
    if os.path.exists(code_file):
        os.remove(code_file)
    simulation = os.path.abspath(simulation)
    simulator = ["vvp", "-n", simulation] if simulation.endswith(".vvp") else [simulation]
    command = [*simulator, f"+model_params={param_file}", f"+out={code_file}",
               f"+codes={codes}", f"+vdiff={vdiff}", f"+amplitude={amplitude}", f"+bin={tone_bin}",
               f"+points={points}", f"+t_pd_ns={t_pd_ns}", f"+vdd={vdd}", f"+model_seed={seed}"]
    if not noise:
        command.append("+model_noise=0")
    try:
        done = subprocess.run(command, capture_output=True, text=True, cwd=workdir)
    except OSError as error:
        raise ModelError(f"cannot start {simulator[0]} for the model run {name}: {error.strerror}")
    with open(os.path.join(workdir, f"{name}.log"), "w") as handle:
        handle.write(done.stdout + done.stderr)
    if done.returncode != 0 or "FATAL" in done.stdout + done.stderr:
        raise ModelError(f"the model run {name} failed: {(done.stdout + done.stderr).strip()[-400:]}")
    try:
        with open(code_file) as handle:
            fields = handle.read().split()
    except OSError:
        raise ModelError(f"the model run {name} wrote no codes")
    if not fields or fields[0] != "codes:" or len(fields) != codes + 1:
        raise ModelError(f"the model run {name} wrote {max(len(fields) - 1, 0)} of {codes} codes")
    return [int(field) for field in fields[1:]]


def main(argv=None):
    import argparse
    import sys

    parser = argparse.ArgumentParser(description="One model record of a -1 dBFS tone, as the spectrum records take it.")
    parser.add_argument("params", help="parameter file written by the model bench")
    parser.add_argument("--codes", type=int, default=256)
    parser.add_argument("--bin", type=int, default=5, help="tone periods in the record")
    parser.add_argument("--t-pd-ns", type=float, default=30.0)
    parser.add_argument("--noise", action="store_true", help="keep the noise sources (default: off)")
    parser.add_argument("--out", required=True, help="code file to write")
    args = parser.parse_args(argv)

    workdir = os.path.dirname(os.path.abspath(args.out))
    name = os.path.splitext(os.path.basename(args.out))[0]
    try:
        params = read_params(args.params)
        if not args.noise:
            params = quiet(params, set())
        os.makedirs(workdir, exist_ok=True)
        codes = run(build(workdir), params, workdir, name, args.codes, amplitude=AMPLITUDE,
                    tone_bin=args.bin, points=args.codes, t_pd_ns=args.t_pd_ns)
    except (ModelError, OSError) as error:
        print(f"model_run.py: {error}", file=sys.stderr)
        return 1
    print("codes: " + " ".join(map(str, codes)))
    return 0


if __name__ == "__main__":
    raise SystemExit(main())
