import collections
import os
import re
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
sys.path.insert(0, os.path.join(ROOT, "scripts"))

import fft  # noqa: E402
import model_bench  # noqa: E402
import model_params  # noqa: E402
import model_run  # noqa: E402

BLOCKS = {"dac_settle_uv": 0.740357, "fit_residual_stack1_mv": 0.1076, "fit_residual_stack2_mv": 0.2686,
          "fit_residual_write1_mv": 0.2847, "fit_residual_write2_mv": 0.0481, "ktc_tracking_top_uv": 52.31}


@pytest.fixture
def bench(monkeypatch, tmp_path):
    monkeypatch.delenv("SIGNOFF_SEED", raising=False)
    monkeypatch.setattr(model_params, "signoff_environment",
                        lambda: {"header": "h", "netlist": "n", "workdir": str(tmp_path), "vdd": 1.8, "vddd": 1.8})
    monkeypatch.setattr(model_run, "bench", lambda: "model.vvp")
    calls = []

    def sndr(vvp, params, workdir, name, vdd):
        calls.append(name)
        return fft.Spectrum(sndr_db=70.0 + len(calls), sfdr_db=90.0, tone_bin=31, signal_dbfs=-1.0, points=4096,
                            signal_power=1.0, noise_power=1e-7, band_dbc={})

    monkeypatch.setattr(model_bench, "sndr", sndr)
    return calls


def measured(blocks):
    def measure(header, netlist, workdir, vdd, vddd, notes=None, noise=True, bench=None):
        bench.update(blocks)
        return model_run.ideal_params()
    return measure


def printed(text):
    return {match.group(1): float(match.group(2)) for match in re.finditer(r"^(\w+) = (\S+)$", text, re.MULTILINE)}


def test_block_figures_printed(bench, monkeypatch, capsys):
    monkeypatch.setattr(model_params, "measure", measured(BLOCKS))
    assert model_bench.main() == 0
    figures = printed(capsys.readouterr().out)
    for name, value in BLOCKS.items():
        assert figures[name] == pytest.approx(value, rel=1e-3), name
    assert figures["sndr_db"] == pytest.approx(76.0)
    assert figures["sndr_noise_off_db"] == pytest.approx(75.0)


def test_failed_block_run_prints_no_figure(bench, monkeypatch, capsys):
    def measure(header, netlist, workdir, vdd, vddd, notes=None, noise=True, bench=None):
        raise model_params.ParamError("the dac_weights deck prints no settle_uv")

    monkeypatch.setattr(model_params, "measure", measure)
    assert model_bench.main() == 1
    captured = capsys.readouterr()
    assert printed(captured.out) == {}
    assert "prints no settle_uv" in captured.err
    assert bench == []


Spectrum = collections.namedtuple("Spectrum", "sndr_db sfdr_db signal_dbfs")


def run_bench(monkeypatch, capsys, seed, tmp_path):
    monkeypatch.setenv("SIGNOFF_SEED", seed)
    monkeypatch.setattr(model_bench.model_params, "signoff_environment",
                        lambda: {"header": "/h.spice", "netlist": "/n.spice", "workdir": str(tmp_path),
                                 "vdd": 1.89, "vddd": 1.89})
    monkeypatch.setattr(model_bench.model_params, "measure",
                        lambda *args, **keywords: {"v_os": 1e-3, "sigma_ktc": 2e-4, "sigma_cmp": 3e-4})
    monkeypatch.setattr(model_bench.model_run, "bench", lambda: "volcas_model.vvp")
    runs = []

    def sndr(vvp, params, workdir, name, vdd):
        runs.append((name, params["sigma_ktc"], params["sigma_cmp"]))
        return Spectrum(70.0 + len(runs), 90.0, -1.0)

    monkeypatch.setattr(model_bench, "sndr", sndr)
    status = model_bench.main()
    lines = capsys.readouterr().out.splitlines()
    return status, runs, dict(line.split(" = ") for line in lines if " = " in line)


def test_nominal_corner_runs_each_source_alone(monkeypatch, capsys, tmp_path):
    status, runs, figures = run_bench(monkeypatch, capsys, "", tmp_path)
    assert status == 0
    assert [name for name, _, _ in runs] == ["noise_ktc", "noise_cmp", "noise_bf1", "noise_bf2", "noise_off",
                                             "noise_all"]
    assert runs[0][1:] == (2e-4, 0.0) and runs[1][1:] == (0.0, 3e-4)
    assert figures["sndr_ktc_only_db"] == "71.00" and figures["sndr_db"] == "76.00"


def test_mismatch_sample_runs_off_and_all(monkeypatch, capsys, tmp_path):
    status, runs, figures = run_bench(monkeypatch, capsys, "3", tmp_path)
    assert status == 0
    assert runs == [("noise_off", 0.0, 0.0), ("noise_all", 2e-4, 3e-4)]
    assert not any(name.endswith("_only_db") for name in figures)
    assert figures["sndr_noise_off_db"] == "71.00" and figures["sndr_db"] == "72.00"
    assert figures["param_v_os"] == "0.001"


def test_failed_run_exits_non_zero(monkeypatch, capsys, tmp_path):
    def broken(*args, **keywords):
        raise model_bench.model_run.ModelError("the model run noise_off wrote 12 of 4096 codes")

    monkeypatch.setattr(model_bench, "sndr", broken)
    monkeypatch.setenv("SIGNOFF_SEED", "")
    monkeypatch.setattr(model_bench.model_params, "signoff_environment",
                        lambda: {"header": "/h.spice", "netlist": "/n.spice", "workdir": str(tmp_path),
                                 "vdd": 1.8, "vddd": 1.8})
    monkeypatch.setattr(model_bench.model_params, "measure", lambda *args, **keywords: {"v_os": 0.0})
    monkeypatch.setattr(model_bench.model_run, "bench", lambda: "volcas_model.vvp")
    assert model_bench.main() == 1
    output = capsys.readouterr()
    assert output.out == "" and "12 of 4096" in output.err
