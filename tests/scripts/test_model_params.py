import math
import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "..", "scripts"))
import model_params  # noqa: E402
from model_params import ParamError  # noqa: E402

CASES = os.path.join(os.path.dirname(__file__), "..", "cases", "model_params")
VDD = 1.8


def case(name):
    return os.path.join(CASES, name)


def text(name):
    with open(case(name)) as handle:
        return handle.read()


# CDAC

def test_cdac_steps_and_gain():
    steps, caps = model_params.read_steps(case("dac_steps_known.txt"))
    params = model_params.cdac_params(steps, caps)
    assert list(params)[:4] == ["step_p_s_11", "step_p_r_11", "step_n_s_11", "step_n_r_11"]
    assert list(params)[-2:] == ["step_n_r_0", "k_in"]
    assert len(params) == 4 * 12 + 1
    assert params["step_p_s_11"] == pytest.approx(0.048)
    assert params["step_p_r_11"] == pytest.approx(0.0464)
    assert params["step_n_s_4"] == pytest.approx(0.0248)
    assert params["step_n_r_0"] == pytest.approx(0.0028)
    # 128 half-units of each kind: 128 * (3.0 + 2.9 + 3.1 + 2.8) mV over 3 V
    assert params["k_in"] == pytest.approx(0.50346667)


def test_cdac_sides_swapped():
    steps, caps = model_params.read_steps(case("dac_steps_sides_swapped.txt"))
    params = model_params.cdac_params(steps, caps)
    assert params["step_p_s_11"] == pytest.approx(0.0496)
    assert params["step_n_s_11"] == pytest.approx(0.048)
    assert params["k_in"] == pytest.approx(0.50346667)


def test_cdac_more_gain():
    # one element's vss half 1 mV larger on the p side raises k_in by 1 mV / 3 V
    steps, caps = model_params.read_steps(case("dac_steps_known.txt"))
    base = model_params.cdac_params(steps, caps)["k_in"]
    steps["p", "s", 7] += 0.001
    assert model_params.cdac_params(steps, caps)["k_in"] == pytest.approx(base + 0.001 / 3)


def test_cdac_wrong_count():
    steps = {(side, half, cap): 0.003 for side in "pn" for half in "sr" for cap in range(8)}
    with pytest.raises(ParamError, match="cover 8 capacitors, the model takes 12"):
        model_params.cdac_params(steps, 8)


# Integrator

# frames_known.log is exact linear data from these coefficients (r = 20, -40, 0, 30, -10, 0, 50, -30 mV)
KNOWN = {"t1": 0.95, "beta1": -0.03, "q1_ph0": 0.018, "q1_ph1": -0.017, "q1_reset": 0.0013,
         "t2": 0.97, "beta2": -0.02, "q2_ph0": -0.016, "q2_ph1": 0.019, "q2_reset": -0.0024,
         "g1_r": 0.90, "g1_s1": 0.86, "c1_ph0": 0.008, "c1_ph1": -0.007,
         "g2_r": 0.88, "g2_s1": 0.85, "g2_s2": 0.92, "c2_ph0": 0.004, "c2_ph1": -0.005}


def test_frame_table():
    frames = model_params.read_frames(text("frames_known.log"))
    assert len(frames) == 8
    assert frames[0]["r"] == pytest.approx(0.020)
    assert frames[6]["r"] == pytest.approx(0.050)


def test_integrator_known():
    params, residuals = model_params.integrator_params(text("frames_known.log"))
    assert set(params) == set(KNOWN)
    for name, value in KNOWN.items():
        assert params[name] == pytest.approx(value, abs=1e-5), name
    assert max(residuals.values()) < 1e-6


def test_integrator_phases_swapped():
    log = text("frames_known.log")
    lines = log.splitlines()
    start = next(index for index, line in enumerate(lines) if line.startswith("frame"))
    rows = lines[start + 1:start + 9]
    # one frame later in the phase pattern: the intercepts trade places and the fit no longer closes
    shifted = [f"{k + 1}  " + "  ".join(row.split()[1:]) for k, row in enumerate(rows[1:] + rows[:1])]
    params, residuals = model_params.integrator_params("\n".join(lines[:start + 1] + shifted))
    assert params["c1_ph0"] != pytest.approx(KNOWN["c1_ph0"], abs=1e-3)
    assert max(residuals.values()) > 1e-4


def test_integrator_residue_free_frames_fail():
    with pytest.raises(ParamError, match="cannot tell"):
        model_params.integrator_params(text("frames_no_residue.log"))


def test_frame_table_missing_row():
    with pytest.raises(ParamError, match="row 8 reads 'Note: Simulation executed"):
        model_params.read_frames(text("frames_missing_row.log"))


def test_frame_table_garbled():
    with pytest.raises(ParamError, match="row 3 is not numeric"):
        model_params.read_frames(text("frames_garbled.log"))


def test_frame_table_absent():
    with pytest.raises(ParamError, match="prints 0 frame tables"):
        model_params.read_frames(text("noise_error.log"))


# Comparator offset

def test_ramp_rising():
    assert model_params.ramp_offset(model_params.read_ramp(case("ramp_rising.txt"), VDD)) == pytest.approx(0.35e-3)


def test_ramp_mirrored():
    assert model_params.ramp_offset(model_params.read_ramp(case("ramp_mirrored.txt"), VDD)) == pytest.approx(-0.35e-3)


def test_ramp_first_change_either_order():
    rising = model_params.read_ramp(case("ramp_rising_two_changes.txt"), VDD)
    falling = model_params.read_ramp(case("ramp_falling_two_changes.txt"), VDD)
    assert model_params.first_change(rising) == (pytest.approx(0.3e-3), pytest.approx(0.4e-3))
    assert model_params.ramp_offset(rising) == pytest.approx(0.35e-3)
    assert model_params.first_change(falling) == (pytest.approx(1.1e-3), pytest.approx(1.0e-3))
    assert model_params.ramp_offset(falling) == pytest.approx(1.05e-3)


def test_ramp_no_change():
    with pytest.raises(ParamError, match="decision stays 0 from -2 mV to 2 mV"):
        model_params.ramp_offset(model_params.read_ramp(case("ramp_no_change.txt"), VDD))


def test_ramp_undecided():
    with pytest.raises(ParamError, match="decision 24 left cmp at 0.9 V, between the rails"):
        model_params.read_ramp(case("ramp_between_rails.txt"), VDD)


def test_ramp_garbled():
    with pytest.raises(ParamError, match="decision 11 is not numeric"):
        model_params.read_ramp(case("ramp_garbled.txt"), VDD)


def test_ramp_gap():
    with pytest.raises(ParamError, match="gives decision 20 where 19 belongs"):
        model_params.read_ramp(case("ramp_gap.txt"), VDD)


def test_ramp_missing():
    with pytest.raises(ParamError, match="cannot read"):
        model_params.read_ramp(case("ramp_absent.txt"), VDD)


# Noise

def test_noise_flat():
    spectrum = model_params.read_spectrum(case("noise_flat.txt"))
    assert model_params.integrate_noise(spectrum, 1e6, 1e8) == pytest.approx(math.sqrt(1e-16 * 99e6))
    # a band edge between two points
    assert model_params.integrate_noise(spectrum, 1e6, 2.5e8) == pytest.approx(math.sqrt(1e-16 * 249e6))


def test_noise_one_over_f():
    spectrum = model_params.read_spectrum(case("noise_one_over_f.txt"))
    assert model_params.integrate_noise(spectrum, 1e3, 1e7) == pytest.approx(math.sqrt(1e-10 * math.log(1e4)))
    assert model_params.integrate_noise(spectrum, 2e3, 1e6) == pytest.approx(math.sqrt(1e-10 * math.log(500)))


def test_noise_band_swapped():
    spectrum = model_params.read_spectrum(case("noise_flat.txt"))
    with pytest.raises(ParamError, match="band 1e\\+08 to 1e\\+06 Hz is not inside"):
        model_params.integrate_noise(spectrum, 1e8, 1e6)


def test_noise_band_outside():
    spectrum = model_params.read_spectrum(case("noise_flat.txt"))
    with pytest.raises(ParamError, match="not inside the simulated 1e\\+06 to 1e\\+09 Hz"):
        model_params.integrate_noise(spectrum, 1e3, 1e8)


def test_noise_descending():
    with pytest.raises(ParamError, match="line 2 does not rise in frequency"):
        model_params.read_spectrum(case("noise_descending.txt"))


def test_noise_negative():
    with pytest.raises(ParamError, match="noise density of -2.5"):
        model_params.read_spectrum(case("noise_negative.txt"))


def test_noise_nan():
    with pytest.raises(ParamError, match="noise density of nan at 1.00000000e\\+06 Hz"):
        model_params.read_spectrum(case("noise_nan.txt"))


def test_noise_garbled():
    with pytest.raises(ParamError, match="line 31 reads"):
        model_params.read_spectrum(case("noise_garbled.txt"))


def test_noise_missing():
    with pytest.raises(ParamError, match="cannot read"):
        model_params.read_spectrum(case("noise_absent.txt"))


# Sampling noise

def test_comparator_pair():
    pair = model_params.comparator_pair(text("comparator.spice")).splitlines()
    assert pair[0] == ".subckt volcas_comparator_pair inp inn tail_gate drain_p drain_n vdda"
    assert [line.split()[:6] for line in pair[1:4]] == [
        ["XM5", "tail", "tail_gate", "vdda", "vdda", "sky130_fd_pr__pfet_01v8"],
        ["XM7", "drain_p", "inp", "tail", "vdda", "sky130_fd_pr__pfet_01v8"],
        ["XM8", "drain_n", "inn", "tail", "vdda", "sky130_fd_pr__pfet_01v8"]]
    assert "w=4 nf=2" in pair[2]
    assert pair[4] == ".ends volcas_comparator_pair"


def test_comparator_pair_missing():
    netlist = "\n".join(line for line in text("comparator.spice").splitlines() if not line.startswith("XM8 "))
    with pytest.raises(ParamError, match="0 PMOS gates on inn"):
        model_params.comparator_pair(netlist)


def test_comparator_absent():
    with pytest.raises(ParamError, match="no subcircuit volcas_comparator"):
        model_params.comparator_pair(text("cdac.spice"))


# Runs and output

def test_ngspice_error():
    with pytest.raises(ParamError, match="reports 'Error: no such vector onoise_spectrum'"):
        model_params.check_log("integrator_noise", text("noise_error.log"), 0)


def test_ngspice_exit():
    with pytest.raises(ParamError, match="exit 1"):
        model_params.check_log("integrator_frames", text("frames_known.log"), 1)
    model_params.check_log("integrator_frames", text("frames_known.log"), 0)


def test_figures():
    found = model_params.figures("integration_s = 2.05E-10\nmim_ca = 2E-15\n", ["mim_ca", "integration_s"], "deck")
    assert found == {"mim_ca": 2e-15, "integration_s": 2.05e-10}
    with pytest.raises(ParamError, match="deck prints no mim_dw"):
        model_params.figures("mim_ca = 2E-15\n", ["mim_dw"], "deck")
    with pytest.raises(ParamError, match="prints mim_ca as 'nan'"):
        model_params.figures("mim_ca = nan\n", ["mim_ca"], "deck")


def test_deck_text(tmp_path):
    deck = tmp_path / "block.sp"
    deck.write_text("block title\nr1 a 0 1k\n.control\nop\n.endc\n.end\n")
    lines = model_params.deck_text(str(deck), "/h.spice", "/n.spice", ".param x = 1").splitlines()
    assert lines[:4] == ["block title", ".include /h.spice", ".include /n.spice", ".param x = 1"]
    assert lines[lines.index(".control") + 1] == "set num_threads=1"
    deck.write_text("block title\nr1 a 0 1k\n.control\nset num_threads=1\nop\n.endc\n.end\n")
    assert model_params.deck_text(str(deck), "/h.spice", "/n.spice").count("num_threads") == 1
    deck.write_text("block title\nr1 a 0 1k\n.end\n")
    with pytest.raises(ParamError, match="has no .control section"):
        model_params.deck_text(str(deck), "/h.spice", "/n.spice")


def test_environment_missing(monkeypatch):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    with pytest.raises(ParamError, match="environment is incomplete"):
        model_params.signoff_environment()


def test_environment_garbled_supply(monkeypatch, tmp_path):
    for name, value in (("HEADER", "h.spice"), ("NETLIST", "n.spice"), ("DIR", str(tmp_path)), ("VDD", "1,8")):
        monkeypatch.setenv(f"SIGNOFF_{name}", value)
    with pytest.raises(ParamError, match="environment is incomplete"):
        model_params.signoff_environment()


def test_missing_header(tmp_path):
    with pytest.raises(ParamError, match="cannot read"):
        model_params.measure(str(tmp_path / "header.spice"), str(tmp_path / "cells.spice"), str(tmp_path), 1.8, 1.8)
