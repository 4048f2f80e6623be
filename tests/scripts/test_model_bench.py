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
    monkeypatch.setattr(model_params, "signoff_environment",
                        lambda: {"header": "h", "netlist": "n", "workdir": str(tmp_path), "vdd": 1.8, "vddd": 1.8})
    monkeypatch.setattr(model_run, "build", lambda workdir: "model.vvp")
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
