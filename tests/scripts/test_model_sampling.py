import math
import os
import subprocess
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
sys.path.insert(0, os.path.join(ROOT, "scripts"))

import model_run  # noqa: E402

HALF = 1e3 / 48
FRAME = 24 * HALF
FIRST_EDGE = 0.6

# A tone of one period in 16 frames moves the sample by up to 10 mV in half a clock cycle.
TONE = {"vdiff": 0.05, "amplitude": 1.2, "bin": 1, "points": 16}
CODES = 16


def wave(at):
    return TONE["vdiff"] + TONE["amplitude"] * math.sin(2 * math.pi * TONE["bin"] / (TONE["points"] * FRAME) * at)


def expected_sample(params, at):
    """The model's sample of the bench input at time at, vref at 1.5 V."""
    sums = {(side, half): sum(params[f"step_{side}_{half}_{cap}"] for cap in range(12))
            for side in "pn" for half in "sr"}
    gain_p = (sums["p", "r"] + sums["p", "s"]) / 1.5
    gain_n = (sums["n", "r"] + sums["n", "s"]) / 1.5
    vinp, vinn = 0.75 + wave(at) / 2, 0.75 - wave(at) / 2
    return sums["p", "r"] - sums["n", "r"] - (gain_p * vinp - gain_n * vinn)


def read_samples(path):
    with open(path) as handle:
        rows = [line.split() for line in handle if line.strip()]
    return [(float(at), float(value)) for at, value in rows]


def errors(params, samples, shift=0.0):
    return [value - expected_sample(params, at + shift) for at, value in samples]


def build(tmp_path, name, bench=None, model=None):
    """The model bench, from the project's sources or from edited copies of its bench or model."""
    sources = [os.path.join(ROOT, source) for source in model_run.SOURCES]
    for index, text in ((0, bench), (1, model)):
        if text is not None:
            sources[index] = str(tmp_path / f"{name}_{os.path.basename(sources[index])}")
            with open(sources[index], "w") as handle:
                handle.write(text)
    target = str(tmp_path / f"{name}.vvp")
    done = subprocess.run(["iverilog", "-g2012", "-o", target, *sources], capture_output=True, text=True)
    assert done.returncode == 0, done.stderr
    return target


def sample(tmp_path, vvp, params, name):
    param_file = tmp_path / f"{name}.params"
    model_run.write_params(params, str(param_file))
    samples = tmp_path / f"{name}.samples"
    command = ["vvp", "-n", vvp, f"+model_params={param_file}", f"+out={tmp_path / name}.codes",
               f"+codes={CODES}", f"+vdiff={TONE['vdiff']}", f"+amplitude={TONE['amplitude']}",
               f"+bin={TONE['bin']}", f"+points={TONE['points']}", f"+samples={samples}"]
    done = subprocess.run(command, capture_output=True, text=True, cwd=tmp_path)
    assert done.returncode == 0 and "FATAL" not in done.stdout, done.stdout + done.stderr
    found = read_samples(samples)
    # wake-up and refill frames, then one sample a code
    assert len(found) >= CODES + 2
    return found


def edited(path, old, new):
    with open(os.path.join(ROOT, path)) as handle:
        text = handle.read()
    assert text.count(old) == 1, f"{path} no longer holds {old!r}"
    return text.replace(old, new)


def params_with_unequal_sides():
    params = model_run.ideal_params()
    for cap in range(12):
        params[f"step_p_s_{cap}"] *= 1.02
        params[f"step_n_r_{cap}"] *= 0.97
    return params


def test_model_samples_the_input_at_the_falling_clock_edge(tmp_path):
    params = params_with_unequal_sides()
    samples = sample(tmp_path, build(tmp_path, "bench"), params, "bench")

    # smp_top falls on the clock's falling edges, except on leaving the integrator reset
    falling = [at for at, _ in samples[1:]]
    assert all(abs((at - FIRST_EDGE) / HALF % 2 - 1) < 1e-4 for at in falling)
    assert max(abs(error) for error in errors(params, samples)) < 1e-6

    # the tone tells half a cycle either way by millivolts
    for shift in (HALF, -HALF):
        assert sorted(abs(error) for error in errors(params, samples, shift))[len(samples) // 2] > 2e-3


def test_input_changed_at_the_sampling_edge_is_caught(tmp_path):
    bench = edited("model/volcas_model_tb.sv", "localparam real SETTLE = HALF / 4.0;",
                   "localparam real SETTLE = 0.0;")
    params = model_run.ideal_params()
    samples = sample(tmp_path, build(tmp_path, "race", bench=bench), params, "race")
    assert max(abs(error) for error in errors(params, samples)) > 5e-3
    # the model reads the next edge's value, half a cycle late
    assert max(abs(error) for error in errors(params, samples, HALF)) < 1e-6


@pytest.mark.parametrize("edge, shift", [("negedge smp_in", HALF), ("posedge smp_top", -2 * HALF)])
def test_model_sampling_on_another_edge_is_caught(tmp_path, edge, shift):
    model = edited("model/volcas_model.sv", "always @(negedge smp_top)", f"always @({edge})")
    params = model_run.ideal_params()
    samples = sample(tmp_path, build(tmp_path, "edge", model=model), params, "edge")
    assert max(abs(error) for error in errors(params, samples[1:])) > 5e-3
    assert max(abs(error) for error in errors(params, samples[1:], shift)) < 1e-6
