import os
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
sys.path.insert(0, os.path.join(ROOT, "scripts"))

import fft  # noqa: E402
import model_run  # noqa: E402

CASES = os.path.join(ROOT, "tests", "cases", "model")
LSB = 3.0 / 256
TOP_LSB = 3 * 0.5 / 256


def read_params(name):
    params = {}
    with open(os.path.join(CASES, name)) as handle:
        for line in handle:
            key, value = line.split()
            params[key] = float(value)
    return params


@pytest.fixture(scope="module")
def vvp(tmp_path_factory):
    return model_run.build(str(tmp_path_factory.mktemp("model")))


def mean_error(codes, vdiff):
    return sum(codes) / len(codes) - (vdiff / LSB + 127.5)


def half_rate(codes):
    return (sum(codes[0::2]) - sum(codes[1::2])) / len(codes)


def test_ideal_loop_dc_mean(vvp, tmp_path):
    params = read_params("ideal_params.txt")
    up = model_run.run(vvp, params, str(tmp_path), "up", 16, vdiff=0.3)
    down = model_run.run(vvp, params, str(tmp_path), "down", 16, vdiff=-0.3)
    assert abs(mean_error(up, 0.3)) < 0.05
    assert abs(mean_error(down, -0.3)) < 0.05
    # a swapped input sign mirrors the codes about 127.5
    assert abs(sum(up) / 16 + sum(down) / 16 - 255) < 0.1


def test_ideal_loop_sndr(vvp, tmp_path):
    codes = model_run.run(vvp, read_params("ideal_params.txt"), str(tmp_path), "sine", 4096,
                          amplitude=model_run.AMPLITUDE, tone_bin=31)
    result = fft.spectrum(codes)
    assert result.tone_bin == 31
    assert abs(result.signal_dbfs + 1.0) < 0.1
    # an ideal second-order loop around an 8-bit quantiser at OSR 8
    assert 81.0 < result.sndr_db < 83.5


def test_short_capacitor_costs_sndr(vvp, tmp_path):
    params = read_params("ideal_params.txt")
    for side, half in (("p", "s"), ("p", "r"), ("n", "s"), ("n", "r")):
        params[f"step_{side}_{half}_4"] *= 7 / 8
    codes = model_run.run(vvp, params, str(tmp_path), "short", 4096, amplitude=model_run.AMPLITUDE, tone_bin=31)
    assert fft.spectrum(codes).sndr_db < 66


def test_swap_charge_alternates_with_its_sign(vvp, tmp_path):
    params = read_params("ideal_params.txt")
    params.update(q1_ph0=2 * TOP_LSB, q1_ph1=-2 * TOP_LSB, q2_ph0=2 * TOP_LSB, q2_ph1=-2 * TOP_LSB)
    plus = model_run.run(vvp, params, str(tmp_path), "plus", 16, vdiff=0.3)
    params.update(q1_ph0=-2 * TOP_LSB, q1_ph1=2 * TOP_LSB, q2_ph0=-2 * TOP_LSB, q2_ph1=2 * TOP_LSB)
    minus = model_run.run(vvp, params, str(tmp_path), "minus", 16, vdiff=0.3)
    # The first valid code comes from a frame with int_ph high, where q1_ph1 < 0 makes fp read low,
    # so the comparator raises more and the first code is high.
    assert half_rate(plus) > 2 and half_rate(minus) < -2
    assert abs(half_rate(plus) + half_rate(minus)) < 1
    # an even count of codes cancels the alternation
    assert abs(mean_error(plus, 0.3)) < 0.2 and abs(mean_error(minus, 0.3)) < 0.2


def test_noise_is_seeded_and_switchable(vvp, tmp_path):
    params = read_params("ideal_params.txt")
    params["sigma_ktc"] = 0.5 * TOP_LSB
    first = model_run.run(vvp, params, str(tmp_path), "first", 64, vdiff=0.1, seed=3)
    again = model_run.run(vvp, params, str(tmp_path), "again", 64, vdiff=0.1, seed=3)
    other = model_run.run(vvp, params, str(tmp_path), "other", 64, vdiff=0.1, seed=4)
    silent = model_run.run(vvp, model_run.quiet(params, set()), str(tmp_path), "silent", 64, vdiff=0.1, seed=3)
    ideal = model_run.run(vvp, read_params("ideal_params.txt"), str(tmp_path), "ideal", 64, vdiff=0.1)
    assert first == again
    assert first != other
    assert silent == ideal
    switched = model_run.run(vvp, params, str(tmp_path), "switched", 64, vdiff=0.1, seed=3, noise=False)
    assert switched == ideal


@pytest.mark.parametrize("name", ["missing_params.txt", "garbled_params.txt"])
def test_bad_parameter_file_fails(vvp, tmp_path, name):
    with pytest.raises(model_run.ModelError):
        model_run.run(vvp, read_params_raw(name), str(tmp_path), "bad", 16, vdiff=0.3)


def read_params_raw(name):
    """Parameters as strings, so that a garbled value reaches the model as it is."""
    with open(os.path.join(CASES, name)) as handle:
        return dict(line.split() for line in handle)


def test_write_offset_alternates_with_its_sign(vvp, tmp_path):
    params = read_params("ideal_params.txt")
    params.update(c1_ph0=2 * TOP_LSB, c1_ph1=-2 * TOP_LSB)
    plus = model_run.run(vvp, params, str(tmp_path), "plus", 16, vdiff=0.3)
    params.update(c1_ph0=-2 * TOP_LSB, c1_ph1=2 * TOP_LSB)
    minus = model_run.run(vvp, params, str(tmp_path), "minus", 16, vdiff=0.3)
    assert abs(half_rate(plus)) > 1 and half_rate(plus) * half_rate(minus) < 0


def test_refill_frames_clear_the_reset_charge(vvp, tmp_path):
    params = read_params("ideal_params.txt")
    ideal = model_run.run(vvp, params, str(tmp_path), "ideal", 16, vdiff=0.3)
    params.update(q1_reset=20.37 * TOP_LSB, q2_reset=-20.61 * TOP_LSB)
    kicked = model_run.run(vvp, params, str(tmp_path), "kicked", 16, vdiff=0.3)
    # The ideal loop's noise transfer is a two-tap FIR, so the states after the two refill frames
    # hold only those frames' quantisation errors, which the kick moves (it is no whole LSB).
    # The mean of the valid codes still lands on the input.
    assert kicked != ideal
    assert abs(mean_error(kicked, 0.3)) < 0.2


def test_ideal_params_match_the_case_file():
    assert model_run.ideal_params() == pytest.approx(read_params("ideal_params.txt"))


def test_relative_folder(vvp, tmp_path, monkeypatch):
    monkeypatch.chdir(tmp_path)
    os.makedirs("runs")
    codes = model_run.run(model_run.build("runs"), read_params("ideal_params.txt"), "runs", "relative", 16, vdiff=0.3)
    assert abs(mean_error(codes, 0.3)) < 0.05


def test_unbuilt_bench_fails(monkeypatch, tmp_path):
    monkeypatch.setattr(model_run, "VERILATED", str(tmp_path / "volcas_model_tb"))
    with pytest.raises(model_run.ModelError, match="is not built, run make model"):
        model_run.bench()
