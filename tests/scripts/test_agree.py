import os
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
sys.path.insert(0, os.path.join(ROOT, "scripts"))

import agree  # noqa: E402

CASES = os.path.join(ROOT, "tests", "cases", "agree")


def read_codes(name):
    with open(os.path.join(CASES, name)) as handle:
        return [int(field) for field in handle.read().split()]


def test_known_difference():
    model, transistors = read_codes("model_codes.txt"), read_codes("transistor_codes.txt")
    difference, apart = agree.compare(model, transistors)
    # the model reads 0.25 LSB higher on average, and three codes are 2 LSB apart
    assert difference == pytest.approx(0.25)
    assert apart == 3


def test_swapped_order_swaps_sign():
    model, transistors = read_codes("model_codes.txt"), read_codes("transistor_codes.txt")
    difference, apart = agree.compare(transistors, model)
    assert difference == pytest.approx(-0.25)
    assert apart == 3


def test_one_lsb_apart_is_not_counted():
    assert agree.compare([150] * 16, [149] * 16) == (pytest.approx(1.0), 0)
    assert agree.compare([149] * 16, [151] * 16) == (pytest.approx(-2.0), 16)


def test_short_record_fails():
    with pytest.raises(agree.AgreeError):
        agree.compare(read_codes("model_codes.txt")[:15], read_codes("transistor_codes.txt"))


def test_transistor_deck_sets_the_run():
    deck = agree.transistor_deck("/h.spice", "/n.spice", 1.71, 1.71, -0.3)
    lines = deck.splitlines()
    assert lines[0].startswith("VOLCAS wake-up")
    assert lines[1:3] == [".include /h.spice", ".include /n.spice"]
    # the bench's own default comes first, so the run's value wins
    assert deck.index(".param vdiff = 0.3") < deck.index(".param vdiff=-0.3") < deck.rindex(".end")
    assert ".param vdd=1.71" in deck and "$ROOT" not in deck
