import math
import os
import subprocess

import numpy as np
import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
SOURCES = ["tests/rtl/volcas_noise_tb.sv", "model/volcas_model.sv", "rtl/volcas_ctrl.sv"]
PARAMS = os.path.join(ROOT, "tests", "cases", "model", "ideal_params.txt")
COUNT = 20000
MASK = (1 << 64) - 1


@pytest.fixture(scope="module")
def bench(tmp_path_factory):
    target = str(tmp_path_factory.mktemp("noise") / "volcas_noise_tb.vvp")
    subprocess.run(["iverilog", "-g2012", "-o", target, *(os.path.join(ROOT, source) for source in SOURCES)],
                   check=True, capture_output=True)
    return target


def draws(bench, workdir, count, *plusargs):
    out = os.path.join(workdir, "draws.txt")
    subprocess.run(["vvp", "-n", bench, f"+model_params={PARAMS}", f"+draws={count}", f"+out={out}", *plusargs],
                   check=True, capture_output=True)
    values = np.loadtxt(out, ndmin=2)
    assert values.shape == (count, 4)
    return values


@pytest.fixture(scope="module")
def seed_1(bench, tmp_path_factory):
    return draws(bench, str(tmp_path_factory.mktemp("seed_1")), COUNT, "+model_seed=1")


# splitmix64 seeding, xorshift64* and Box-Muller as written in the model
def splitmix(x):
    z = (x + 0x9E3779B97F4A7C15) & MASK
    z = ((z ^ (z >> 30)) * 0xBF58476D1CE4E5B9) & MASK
    z = ((z ^ (z >> 27)) * 0x94D049BB133111EB) & MASK
    return z ^ (z >> 31)


def reference(seed, source, count):
    state = splitmix((seed << 32) | source)
    values = []

    def uniform():
        nonlocal state
        state ^= state >> 12
        state ^= (state << 25) & MASK
        state ^= state >> 27
        return ((((state * 0x2545F4914F6CDD1D) & MASK) >> 11) + 0.5) / 2.0 ** 53

    for _ in range(count):
        first = uniform()
        second = uniform()
        values.append(math.sqrt(-2.0 * math.log(first)) * math.cos(2.0 * math.pi * second))
    return values


def test_unit_normal(seed_1):
    # bounds of about five standard errors over 20000 draws
    assert np.all(np.abs(seed_1.mean(axis=0)) < 0.035)
    assert np.all(np.abs(np.sqrt((seed_1 ** 2).mean(axis=0)) - 1.0) < 0.025)
    # a unit normal has 4.55 % of its draws beyond 2 (a uniform of unit rms has none)
    beyond = (np.abs(seed_1) > 2.0).mean(axis=0)
    assert np.all((beyond > 0.038) & (beyond < 0.053))


def test_sources_and_draws_uncorrelated(seed_1):
    across = np.corrcoef(seed_1.T) - np.eye(4)
    assert np.all(np.abs(across) < 0.035)
    for source in range(4):
        assert abs(np.corrcoef(seed_1[1:, source], seed_1[:-1, source])[0, 1]) < 0.035


@pytest.mark.parametrize("seed", [1, 7])
def test_equations(bench, tmp_path, seed):
    model = draws(bench, str(tmp_path), 16, f"+model_seed={seed}")
    for source in range(4):
        assert model[:, source] == pytest.approx(reference(seed, source, 16), rel=1e-14, abs=1e-14)


def test_seeds_give_other_streams(bench, tmp_path, seed_1):
    other = draws(bench, str(tmp_path), 2000, "+model_seed=2")
    for source in range(4):
        assert abs(np.corrcoef(other[:, source], seed_1[:2000, source])[0, 1]) < 0.11
    assert np.all(other != seed_1[:2000])


def test_default_seed_is_1(bench, tmp_path, seed_1):
    assert np.array_equal(draws(bench, str(tmp_path), 16), seed_1[:16])


def test_sigma_in_volts(bench, tmp_path, seed_1):
    scaled = draws(bench, str(tmp_path), 1000, "+model_seed=1", "+sigma=2.5e-4")
    assert scaled == pytest.approx(2.5e-4 * seed_1[:1000], rel=1e-12, abs=1e-18)


def test_noise_off(bench, tmp_path):
    assert np.all(draws(bench, str(tmp_path), 100, "+model_seed=1", "+model_noise=0") == 0.0)
