import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "..", "scripts"))
import power  # noqa: E402

LOG = """
valid_at            =  1.930000e-06
vdda_a              =  -4.000000e-05
ibias_a             =  -1.000000e-05
"""


def test_reads_measures():
    found = power.measures(LOG, ["valid_at", "vdda_a", "ibias_a"])
    assert found == {"valid_at": pytest.approx(1.93e-6), "vdda_a": pytest.approx(-4e-5),
                     "ibias_a": pytest.approx(-1e-5)}


def test_missing_measure():
    with pytest.raises(power.PowerError, match="vref_a is missing"):
        power.measures(LOG, ["vdda_a", "vref_a"])


def test_failed_measure():
    with pytest.raises(power.PowerError, match="reads 'failed'"):
        power.measures("vref_a = failed\n", ["vref_a"])


def test_valid_too_late():
    with pytest.raises(power.PowerError, match="valid_at is after the start of the measurement window"):
        power.measures("valid_at = 3e-06\n", ["valid_at"])
    with pytest.raises(power.PowerError, match="running_at is after the start"):
        power.measures("running_at = 1.5e-06\n", ["running_at"], power.LOGIC_WINDOW[0])


def test_environment_missing(monkeypatch, capsys):
    monkeypatch.delenv("SIGNOFF_HEADER", raising=False)
    assert power.main([]) == 1
    assert "environment is incomplete" in capsys.readouterr().err
