import os
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
sys.path.insert(0, os.path.join(ROOT, "scripts"))

import datasheet_plots  # noqa: E402
import level_sweep  # noqa: E402
import model_run  # noqa: E402
import plot_data  # noqa: E402


def ideal_file(tmp_path):
    path = tmp_path / "ideal_params.txt"
    model_run.write_params(model_run.ideal_params(), path)
    return str(path)


def test_sweep_levels_through_the_model(tmp_path):
    """The architecture's loop: the tone comes out at the level put in, and SNDR rises with it."""
    out = tmp_path / "plots"
    assert level_sweep.main(["--params", f"tt={ideal_file(tmp_path)}", "--out", str(out), "--jobs", "2",
                             "--levels", "-60", "-40", "-20", "-6"]) == 0
    rows = plot_data.read_table(out / "sndr_level.txt")
    assert [row["level_dbfs"] for row in rows] == [-60.0, -40.0, -20.0, -6.0]
    for row in rows[1:]:
        assert row["signal_dbfs"] == pytest.approx(row["level_dbfs"], abs=0.1)
    assert rows[3]["sndr_db"] > rows[2]["sndr_db"] + 10 > rows[1]["sndr_db"] + 20


def test_sweep_without_parameters_fails(tmp_path, capsys):
    assert level_sweep.main(["--params", f"tt={tmp_path / 'absent.txt'}", "--out", str(tmp_path)]) == 1
    assert "cannot read" in capsys.readouterr().err
    assert level_sweep.main(["--runs", str(tmp_path), "--out", str(tmp_path)]) == 1
    assert "no model parameters at tt" in capsys.readouterr().err
    assert level_sweep.main(["--out", str(tmp_path)]) == 1
    assert "give each corner" in capsys.readouterr().err


def test_sweep_with_a_corner_twice_or_a_level_above_full_scale_fails(tmp_path, capsys):
    params = ideal_file(tmp_path)
    assert level_sweep.main(["--params", f"tt={params}", "--params", f"tt={params}", "--out", str(tmp_path)]) == 1
    assert "give each corner" in capsys.readouterr().err
    assert level_sweep.main(["--params", f"tt={params}", "--out", str(tmp_path), "--levels", "-20", "1"]) == 1
    assert "above 0 dBFS" in capsys.readouterr().err
    # too few levels for the trend
    assert level_sweep.main(["--params", f"tt={params}", "--out", str(tmp_path), "--levels", "-20", "-6"]) == 1
    assert "needed for the trend" in capsys.readouterr().err
    with pytest.raises(SystemExit):
        level_sweep.main(["--params", "tt", "--out", str(tmp_path)])


def test_plots_check_names_the_targets_that_make_the_inputs(tmp_path, capsys):
    assert datasheet_plots.main(["--check", "--build", str(tmp_path)]) == 1
    assert "make spectrum-runs" in capsys.readouterr().err
    for corner in ("tt", "ss_cold"):
        folder = tmp_path / "spectrum" / corner / "spec" / "spectrum" / "run"
        folder.mkdir(parents=True)
        (folder / "post.log").write_text("codes: 1 2 3\n")
        (tmp_path / "spectrum" / f"model_{corner}.codes").write_text("codes: 1 2 3\n")
    assert datasheet_plots.main(["--check", "--build", str(tmp_path)]) == 1
    assert "make card-spread" in capsys.readouterr().err
    (tmp_path / "card_spread").mkdir()
    (tmp_path / "card_spread" / "results.txt").write_text("1 70.0\n")
    assert datasheet_plots.main(["--check", "--build", str(tmp_path)]) == 0
