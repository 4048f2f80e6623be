import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "..", "scripts"))
import results_table  # noqa: E402

CASES = os.path.join(os.path.dirname(__file__), "..", "cases", "results_table")


def values():
    return {"volcas": results_table.read_values(os.path.join(CASES, "volcas.csv")),
            "integrator": results_table.read_values(os.path.join(CASES, "integrator.csv"))}


def line(text, start):
    return next(row for row in text.splitlines() if row.startswith(f"| {start}"))


def test_corners_in_their_columns():
    row = line(results_table.table(values()), "SNDR at OSR 8")
    assert row.split(" | ")[1:4] == ["78.99 dB", "78.90 dB", "77.18 dB"]


def test_sample_span_either_order():
    # the larger sample comes first in one file and last in the other
    assert "76.42 dB to 77.35 dB over 2 samples" in line(results_table.table(values()), "SNDR under mismatch")
    assert "-0.250 LSB to 0.000 LSB over 2 samples" in line(results_table.table(values()), "Untrimmed offset")
    swapped = {"volcas": {"offset": [("tt sample 1", 0.0), ("tt sample 2", -0.25)]}, "integrator": {}}
    assert "-0.250 LSB to 0.000 LSB over 2 samples" in line(results_table.table(swapped), "Untrimmed offset")


def test_signs_and_order_kept():
    row = line(results_table.table(values()), "16-code mean error")
    assert "0.013 LSB, -0.013 LSB" in row


def test_agreement_run_rows():
    text = results_table.table(values())
    assert line(text, "Mean of 16 codes after wake-up").split(" | ")[1:] == ["", "", "0.087 LSB",
                                                                             "transistors, agree bench |"]
    assert line(text, "Wake-up, pd falling").split(" | ")[1:] == ["", "1818 ns", "", "transistors, agree bench |"]


def test_integrator_config_apart():
    text = results_table.table(values())
    assert line(text, "Integrator buffer gain, drawn core").split(" | ")[1:4] == ["0.969", "0.972", "0.969"]
    assert "not run" in line(text, "Integrator buffer gain (0.93")


def test_place_without_corner():
    assert "80261 um2" in line(results_table.table(values()), "Integrator area")


def test_summary_leaves_own_rows_out():
    text = results_table.table(values(), summary=True)
    assert "Untrimmed offset" not in text and "SNDR at OSR 8" in text


def test_update_between_markers(tmp_path):
    page = tmp_path / "page.md"
    page.write_text(f"before\n{results_table.BEGIN}\nstale table\n{results_table.END}\nafter\n")
    assert results_table.main(["--volcas", os.path.join(CASES, "volcas.csv"),
                               "--integrator", os.path.join(CASES, "integrator.csv"), "--full", str(page)]) == 0
    text = page.read_text()
    assert "stale table" not in text and text.startswith("before\n") and text.endswith("after\n")
    assert "78.99 dB" in text


def test_markers_missing(tmp_path, capsys):
    page = tmp_path / "page.md"
    page.write_text("no markers\n")
    assert results_table.main(["--volcas", os.path.join(CASES, "volcas.csv"),
                               "--integrator", os.path.join(CASES, "integrator.csv"), "--summary", str(page)]) == 1
    assert "markers" in capsys.readouterr().err


@pytest.mark.parametrize("name, message", [("garbled.csv", "has the value 'seventy-nine'"),
                                           ("no_header.csv", "does not start with the header"),
                                           ("missing.csv", "cannot read")])
def test_bad_input_fails(name, message, capsys):
    assert results_table.main(["--volcas", os.path.join(CASES, name),
                               "--integrator", os.path.join(CASES, "integrator.csv")]) == 1
    assert message in capsys.readouterr().err
