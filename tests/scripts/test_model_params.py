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

# frames_known.log is exact linear data from these coefficients (r = 20, -40, 0, 30, -10, 0, 50, -30 mV),
# with int_ph high in the first frame as the controller gives it after reset
KNOWN = {"t1": 0.95, "beta1": -0.03, "q1_ph0": 0.018, "q1_ph1": -0.017, "q1_reset": 0.0013,
         "t2": 0.97, "beta2": -0.02, "q2_ph0": -0.016, "q2_ph1": 0.019, "q2_reset": -0.0024,
         "g1_r": 0.90, "g1_s1": 0.86, "c1_ph0": 0.008, "c1_ph1": -0.007,
         "g2_r": 0.88, "g2_s1": 0.85, "g2_s2": 0.92, "c2_ph0": 0.004, "c2_ph1": -0.005}


def frame_rows(log):
    lines = log.splitlines()
    start = next(index for index, line in enumerate(lines) if line.startswith("frame"))
    return lines[:start + 1], lines[start + 1:start + 9]


def test_frame_table():
    frames = model_params.read_frames(text("frames_known.log"))
    assert len(frames) == 8
    assert frames[0]["r"] == pytest.approx(0.020)
    assert frames[6]["r"] == pytest.approx(0.050)
    assert [frame["ph"] for frame in frames] == [1, 0, 1, 0, 1, 0, 1, 0]


def test_integrator_known():
    params, residuals = model_params.integrator_params(text("frames_known.log"))
    assert set(params) == set(KNOWN)
    for name, value in KNOWN.items():
        assert params[name] == pytest.approx(value, abs=1e-5), name
    assert list(residuals) == ["stack1", "stack2", "write1", "write2"]
    assert max(residuals.values()) < 1e-6


def test_integrator_phases_swapped():
    head, rows = frame_rows(text("frames_known.log"))
    # the states one frame later against the same int_ph column: the intercepts trade places
    # and the fit no longer closes
    shifted = [f"{k + 1}  " + "  ".join(data.split()[1:-1] + [phase.split()[-1]])
               for k, (data, phase) in enumerate(zip(rows[1:] + rows[:1], rows))]
    params, residuals = model_params.integrator_params("\n".join(head + shifted))
    assert params["c1_ph0"] != pytest.approx(KNOWN["c1_ph0"], abs=1e-3)
    assert max(residuals.values()) > 1e-4


def test_integrator_residual_of_one_fit():
    head, rows = frame_rows(text("frames_known.log"))
    # 1 mV more on v2_written in frame 4 shows in the write fit of BF2 and in the stacking of integrator 2
    fields = rows[3].split()
    fields[5] = f"{float(fields[5]) + 1.0:.6f}"
    rows[3] = "  ".join(fields)
    _, residuals = model_params.integrator_params("\n".join(head + rows))
    assert residuals["stack1"] < 1e-6 and residuals["write1"] < 1e-6
    assert 1e-4 < residuals["write2"] < 1e-3
    assert 1e-5 < residuals["stack2"] < 1e-3


def test_integrator_old_phase_order_fails():
    # int_ph low in the first frame gives q_reset for a swap that the controller never makes
    with pytest.raises(ParamError, match="first frame has int_ph 0"):
        model_params.integrator_params(text("frames_old_order.log"))


def test_integrator_frames_without_swap_fail():
    head, rows = frame_rows(text("frames_known.log"))
    rows[1] = rows[1][:-1] + "1"
    with pytest.raises(ParamError, match="do not swap every frame"):
        model_params.integrator_params("\n".join(head + rows))


@pytest.mark.parametrize("phase, words", [("0.5", "gives int_ph as '0.5'"), ("", "row 3 reads")])
def test_frame_table_bad_phase(phase, words):
    head, rows = frame_rows(text("frames_known.log"))
    rows[2] = " ".join(rows[2].split()[:-1] + ([phase] if phase else []))
    with pytest.raises(ParamError, match=words):
        model_params.read_frames("\n".join(head + rows))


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


# DAC settling and the bench's block figures

def test_dac_settling():
    assert model_params.dac_settling(text("dac_weights_settled.log")) == pytest.approx(0.740357)


@pytest.mark.parametrize("name, words", [("dac_weights_no_settle.log", "prints no settle_uv"),
                                         ("dac_weights_garbled.log", "prints settle_uv as '0.74O357'")])
def test_dac_settling_missing_or_garbled(name, words):
    with pytest.raises(ParamError, match=words):
        model_params.dac_settling(text(name))


def test_frozen_weights():
    steps, caps = model_params.read_steps(case("dac_steps_known.txt"))
    params = model_params.cdac_params(steps, caps)
    line = model_params.frozen_weights(params)
    assert line.startswith(".param a_s11=")
    shares = dict(field.split("=") for field in line.split()[1:])
    assert len(shares) == 24
    # the p side's own steps over vref, never the n side's
    for cap in range(12):
        for half in "sr":
            assert float(shares[f"a_{half}{cap}"]) == pytest.approx(params[f"step_p_{half}_{cap}"] / 1.5, rel=1e-8)
    assert params["step_p_s_11"] != params["step_n_s_11"] or params["step_p_r_3"] != params["step_n_r_3"]


class FakeRunner:
    """Block runs that return case logs and copy case outputs, keyed by deck name."""

    runs = {}
    texts = {}

    def __init__(self, workdir):
        self.workdir = workdir
        self.cpu = {}

    def run(self, name, deck, outputs=()):
        log, files = self.runs[name]
        self.texts[name] = deck
        assert sorted(outputs) == sorted(files), name
        for output, source in files.items():
            with open(case(source)) as handle, open(os.path.join(self.workdir, output), "w") as copy:
                copy.write(handle.read())
        self.cpu[name] = 0.0
        return log


def fake_runs(settle_log="dac_weights_settled.log"):
    band = math.sqrt(1e-18 * (1e10 - 1e6))
    return {
        "dac_weights": (text(settle_log), {"dac_steps.txt": "dac_steps_known.txt"}),
        "integrator_frames": (text("frames_known.log"), {}),
        "comparator_coarse": ("integration_s = 1E-9\n", {"comparator_ramp.txt": "ramp_rising.txt"}),
        "comparator_fine": ("integration_s = 1E-9\n", {"comparator_ramp.txt": "ramp_rising.txt"}),
        "comparator_noise": ("", {"comparator_noise.txt": "noise_wide_flat.txt"}),
        "integrator_noise": (f"onoise_total_bf1 = {band}\nonoise_total_bf2 = {band}\n",
                             {"integrator_noise_bf1.txt": "noise_wide_flat.txt",
                              "integrator_noise_bf2.txt": "noise_wide_flat.txt"}),
        "sampling_noise": ("onoise_total_frozen = 3.16228E-04\nonoise_total_top = 6.32456E-04\n",
                           {"sampling_noise.txt": "noise_wide_flat.txt",
                            "sampling_noise_top.txt": "noise_wide_double.txt"}),
    }


def test_measure_block_figures(tmp_path, monkeypatch):
    monkeypatch.setattr(model_params, "Runner", FakeRunner)
    monkeypatch.setattr(FakeRunner, "runs", fake_runs())
    bench = {}
    params = model_params.measure("header.spice", case("comparator.spice"), str(tmp_path), VDD, VDD, bench=bench)
    assert list(bench) == ["dac_settle_uv", "fit_residual_stack1_mv", "fit_residual_stack2_mv",
                           "fit_residual_write1_mv", "fit_residual_write2_mv", "ktc_tracking_top_uv"]
    assert bench["dac_settle_uv"] == pytest.approx(0.740357)
    assert max(bench[name] for name in bench if name.startswith("fit_residual")) < 1e-3
    assert params["q1_reset"] == pytest.approx(KNOWN["q1_reset"], abs=1e-5)

    # the sample keeps the frozen charge's noise, not the tracking top plate's
    assert params["sigma_ktc"] == pytest.approx(math.sqrt(2) * 3.16228e-4, rel=1e-4)
    assert bench["ktc_tracking_top_uv"] == pytest.approx(math.sqrt(2) * 632.456, rel=1e-4)
    assert ".param a_s11=" in FakeRunner.texts["sampling_noise"]


@pytest.mark.parametrize("name", ["dac_weights_no_settle.log", "dac_weights_garbled.log"])
def test_measure_without_settling_fails(tmp_path, monkeypatch, name):
    monkeypatch.setattr(model_params, "Runner", FakeRunner)
    monkeypatch.setattr(FakeRunner, "runs", fake_runs(name))
    with pytest.raises(ParamError, match="settle_uv"):
        model_params.measure("header.spice", case("comparator.spice"), str(tmp_path), VDD, VDD, noise=False)


def test_measure_sampling_totals_disagree(tmp_path, monkeypatch):
    runs = fake_runs()
    runs["sampling_noise"] = ("onoise_total_frozen = 6.32456E-04\nonoise_total_top = 3.16228E-04\n",
                              runs["sampling_noise"][1])
    monkeypatch.setattr(model_params, "Runner", FakeRunner)
    monkeypatch.setattr(FakeRunner, "runs", runs)
    with pytest.raises(ParamError, match="sampled frozen noise integrates to"):
        model_params.measure("header.spice", case("comparator.spice"), str(tmp_path), VDD, VDD)
