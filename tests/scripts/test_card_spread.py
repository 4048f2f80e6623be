import math
import os
import sys

import numpy as np
import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
sys.path.insert(0, os.path.join(ROOT, "scripts"))

import card_spread  # noqa: E402

CASES = os.path.join(ROOT, "tests", "cases", "card_spread")


def nominal():
    return card_spread.read_params(os.path.join(CASES, "nominal_params.txt"))


def test_spread_follows_the_card():
    params = nominal()
    draws = [card_spread.draw(params, seed) for seed in range(1, 2001)]
    for cap, units in ((11, 16), (4, 8), (1, 1)):
        name = f"step_n_s_{cap}"
        ratios = np.array([drawn[name] / params[name] for drawn in draws])
        expected = 0.028 / math.sqrt(4.0 * units)
        # 2000 draws hold the sigma to about 3 %
        assert np.std(ratios) == pytest.approx(expected, rel=0.1)
        assert np.mean(ratios) == pytest.approx(1.0, abs=4 * expected / math.sqrt(2000))


def test_draws_are_fixed_by_seed_and_keep_the_other_parameters():
    params = nominal()
    assert card_spread.draw(params, 7) == card_spread.draw(params, 7)
    assert card_spread.draw(params, 7) != card_spread.draw(params, 8)
    drawn = card_spread.draw(params, 7)
    assert all(drawn[name] == params[name] for name in params if not name.startswith(("step_", "k_in")))


def test_summary_picks_the_worst_in_either_order():
    results = [(1, 70.0), (2, 64.0), (3, 75.0), (4, 68.0)]
    for ordered in (results, results[::-1]):
        figures = card_spread.summary(ordered)
        assert figures["worst_db"] == 64.0 and figures["worst_seed"] == 2
        assert figures["median_db"] == pytest.approx(69.0)
        assert figures["share_under"] == pytest.approx(0.25)


@pytest.mark.parametrize("name", ["missing_step.txt", "garbled.txt", "absent.txt"])
def test_bad_parameter_file_fails(name):
    with pytest.raises(card_spread.SpreadError):
        card_spread.read_params(os.path.join(CASES, name))


def test_no_draws_fails():
    with pytest.raises(card_spread.SpreadError):
        card_spread.summary([])
