import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "..", "scripts"))
import crossings  # noqa: E402

CASES = os.path.join(os.path.dirname(__file__), "..", "cases", "crossings")


def run(name, corner="ss_hot_low"):
    return (name, corner, f"signoff sim x {name}")


def test_plan_covers_every_corner_and_bench():
    runs = crossings.plan()
    names = {name for name, _, _ in runs}
    assert len(runs) == len(crossings.corners()) * 7 + 1
    assert "wake-ff_hot_low" in names and "stack-ss_cold_rc_low" in names and "wake_cm-ss_cold" in names
    wake = [command for name, _, command in runs if name.startswith("wake-")]
    assert all("--at vdiff=0.3" in command for command in wake)
    assert all("--samples 0" in command for _, _, command in runs)


def test_read_met_row():
    rows = crossings.read_table(os.path.join(CASES, "settle-ss_hot_low", "spec", "table.md"))
    assert len(rows) == 1
    assert rows[0]["Worst"] == "71.2" and not crossings.missed(rows[0])


def test_report_lists_the_miss_in_either_order():
    for order in (["settle-ss_hot_low", "wake-ss_hot_low"], ["wake-ss_hot_low", "settle-ss_hot_low"]):
        text, broken = crossings.report(CASES, [run(name) for name in order])
        assert broken == 0
        assert "2 runs, 0 without a result, 1 rows missed." in text
        assert "- missed: wake-ss_hot_low: mean of the first 16 valid codes" in text
        assert "0.61 LSB at ss_hot_low vdiff=0.3" in text


def test_missing_run_is_reported_and_counted():
    text, broken = crossings.report(CASES, [run("settle-ss_hot_low"), run("stack-ss_hot_low")])
    assert broken == 1
    assert "- no result: stack-ss_hot_low" in text
    assert "cannot read" in text


def test_garbled_row_fails():
    with pytest.raises(crossings.TableError, match="has 4 cells, not 8"):
        crossings.read_table(os.path.join(CASES, "bias-ss_hot_low", "spec", "table.md"))


def test_wrong_header_fails(tmp_path):
    table = tmp_path / "table.md"
    table.write_text("| Row | Limit |\n|---|---|\n")
    with pytest.raises(crossings.TableError, match="has the header Row | Limit"):
        crossings.read_table(str(table))


def test_corner_words_come_from_the_configuration():
    words = crossings.corners()
    assert words["ss_hot_high"] == "ss, 1.89 V, 85 C, high R and C"
    assert words["tt_hot_low"] == "tt, 1.71 V, 85 C, typical R and C"
    assert words["ss_cold_rc_low"] == "ss, 1.71 V, -40 C, low R and C"


def test_corner_without_temperature_fails(tmp_path):
    config = tmp_path / "crossings.toml"
    config.write_text('[[corner]]\nname = "tt_x"\nprocess = "tt"\nvdd = 1.8\n')
    with pytest.raises(crossings.ConfigError, match="corner 1 has no temp"):
        crossings.corners(str(config))


def test_missing_configuration_fails(tmp_path):
    with pytest.raises(crossings.ConfigError, match="cannot read"):
        crossings.corners(str(tmp_path / "none.toml"))
