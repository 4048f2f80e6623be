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


CORE = """* core
.subckt volcas_core vinp vref vdda vss
xbias ibias vbp vtcm pd_a vdda vss volcas_bias
xboot_p vinp gate_p smp_in pd_a vdda vss volcas_bootstrap
xdac_p vinp gate_p tp vtcm vref vdda vss volcas_cdac
xboot_n vinn gate_n smp_in pd_a vdda vss volcas_bootstrap
xdac_n vinn gate_n tn vtcm vref vdda vss volcas_cdac
xint tp tn fp fn vbp vtcm pd_a vdda vss volcas_integrator
xcmp fp fn clkc cmp vdda vss volcas_comparator
.ends volcas_core
xdut vinp vref vdda vss volcas
"""


def test_metered_core():
    deck = power.metered_core(CORE)
    assert "xcmp fp fn clkc cmp vdda_xcmp vss volcas_comparator\nvamm_xcmp vdda vdda_xcmp 0" in deck
    assert deck.count("\nvamm_") == 7
    # the top level keeps its own vdda
    assert "xdut vinp vref vdda vss volcas" in deck


def test_metered_core_missing_block():
    with pytest.raises(power.PowerError, match="lacks xcmp"):
        power.metered_core(CORE.replace("xcmp fp", "xcomparator fp"))


def test_metered_core_two_supplies():
    with pytest.raises(power.PowerError, match="xint in volcas_core has 2 vdda pins"):
        power.metered_core(CORE.replace("pd_a vdda vss volcas_integrator", "vdda vdda vss volcas_integrator"))


def test_metered_core_no_core():
    with pytest.raises(power.PowerError, match="no volcas_core"):
        power.metered_core("xdut a b volcas\n")


def test_pin_power_signs():
    analog = {"vdda_a": -45e-6, "ibias_a": -10e-6, "vref_a": 7.9e-6}
    parts = power.pin_power(analog, {"vddd_a": -25e-6}, 1.8, 1.8)
    assert parts == {"vdda_uw": pytest.approx(81.0), "ibias_uw": pytest.approx(18.0),
                     "vref_uw": pytest.approx(11.85), "vddd_uw": pytest.approx(45.0)}


def test_block_power_sums_each_side():
    analog = {"xbias_a": 7e-6, "xboot_p_a": 0.4e-6, "xboot_n_a": 0.4e-6, "xdac_p_a": 0.5e-6, "xdac_n_a": 0.5e-6,
              "xcmp_a": 1.5e-6, "xint_a": 35e-6}
    shares = power.block_power(analog, 1.8)
    assert shares["bootstrap"] == pytest.approx(1.44)
    assert shares["cdac_drivers"] == pytest.approx(1.8)
    assert shares["followers"] == pytest.approx(63.0)
    assert shares["bias"] == pytest.approx(12.6)
    # a block that returns current shows as negative, not folded into the others
    analog["xcmp_a"] = -1.5e-6
    assert power.block_power(analog, 1.8)["comparator"] == pytest.approx(-2.7)


def test_block_power_missing_measure():
    with pytest.raises(KeyError):
        power.block_power({"xbias_a": 1e-6}, 1.8)
