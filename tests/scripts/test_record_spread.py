import os
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
sys.path.insert(0, os.path.join(ROOT, "scripts"))

import record_spread  # noqa: E402

CASES = os.path.join(ROOT, "tests", "cases")


def test_spread_in_either_order():
    values = [76.0, 70.5, 81.0, 74.0]
    for ordered in (values, values[::-1]):
        assert record_spread.spread(ordered) == {"records": 4, "least_db": 70.5, "median_db": 75.0,
                                                 "greatest_db": 81.0}


def test_wake_instants_are_clock_cycles_apart():
    instants = record_spread.wake_instants(3)
    assert instants[0] == 30.0
    assert instants[2] - instants[1] == pytest.approx(1e3 / 24)


def test_no_records_fail():
    with pytest.raises(record_spread.SpreadError):
        record_spread.spread([])


@pytest.mark.parametrize("name", ["model/garbled_params.txt", "model/absent.txt"])
def test_bad_parameter_file_fails(name):
    with pytest.raises(record_spread.SpreadError):
        record_spread.read_params(os.path.join(CASES, name))


def test_ideal_loop_spread(tmp_path, capsys):
    # an ideal loop's one-record figure moves by several dB with the wake-up instant alone
    assert record_spread.main([os.path.join(CASES, "model/ideal_params.txt"), "--codes", "256", "--bin", "5",
                               "--records", "6", "--out", str(tmp_path)]) == 0
    lines = capsys.readouterr().out.splitlines()
    values = [float(field) for field in lines[0].split()[1:]]
    assert len(values) == 6 and all(66 < value < 90 for value in values)
    assert max(values) - min(values) > 3
