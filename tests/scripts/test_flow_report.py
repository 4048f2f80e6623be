import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "..", "scripts"))
import flow_report  # noqa: E402

CASES = os.path.join(os.path.dirname(__file__), "..", "cases", "flow")


def run(capsys, slow, fast):
    status = flow_report.main(["--slow", os.path.join(CASES, slow), "--fast", os.path.join(CASES, fast)])
    out, err = capsys.readouterr()
    figures = {}
    for line in out.splitlines():
        name, value = line.split(" = ")
        figures[name] = float(value)
    return status, figures, err


def test_known_answer(capsys):
    status, figures, _ = run(capsys, "known_slow.txt", "known_fast.txt")
    assert status == 0
    assert figures["setup_slack_ns"] == pytest.approx(6.4007)
    assert figures["hold_slack_ns"] == pytest.approx(0.1670)
    assert figures["violations"] == 0
    assert figures["setup_slack_slow_ns"] == pytest.approx(6.4007)
    assert figures["hold_slack_fast_ns"] == pytest.approx(0.1670)


def test_negative_slack_keeps_its_sign(capsys):
    # layout counts (3 DRC, 1 antenna) once, limit counts of both corners (2 + 1 + 1)
    status, figures, _ = run(capsys, "negative_slow.txt", "negative_fast.txt")
    assert status == 0
    assert figures["setup_slack_ns"] == pytest.approx(-0.25)
    assert figures["hold_slack_ns"] == pytest.approx(-0.03)
    assert figures["violations"] == 3 + 1 + 2 + 1 + 1


@pytest.mark.parametrize("slow, fast", [("slow_worse_slow.txt", "slow_worse_fast.txt"),
                                        ("fast_worse_slow.txt", "fast_worse_fast.txt")])
def test_worst_corner_is_picked(capsys, slow, fast):
    status, figures, _ = run(capsys, slow, fast)
    assert status == 0
    assert figures["setup_slack_ns"] == pytest.approx(3.1)
    assert figures["hold_slack_ns"] == pytest.approx(0.09)


@pytest.mark.parametrize("slow, fast, message", [
    ("missing_slow.txt", "known_fast.txt", "can't be read"),
    ("known_slow.txt", "missing_fast.txt", "can't be read"),
    ("garbled_slow.txt", "known_fast.txt", "setup_slack_ns reads '6.4O07'"),
    ("truncated_slow.txt", "known_fast.txt", "hold_slack_ns is missing"),
    ("unreadable_slow.txt", "known_fast.txt", "not a 'name = value' line"),
    ("wrong_corner.txt", "known_fast.txt", "not the ss Liberty and max RC"),
    ("known_fast.txt", "known_slow.txt", "not 'slow'"),
    ("known_slow.txt", "disagree_fast.txt", "disagree on routing_drc_violations"),
])
def test_bad_report_fails(capsys, slow, fast, message):
    status = flow_report.main(["--slow", os.path.join(CASES, slow), "--fast", os.path.join(CASES, fast)])
    out, err = capsys.readouterr()
    assert status != 0
    assert message in err
    assert "setup_slack_ns" not in out


def test_untimed_slack_fails(tmp_path, capsys):
    text = open(os.path.join(CASES, "known_fast.txt")).read().replace("7.9825", "1e+30")
    (tmp_path / "fast.txt").write_text(text)
    status = flow_report.main(["--slow", os.path.join(CASES, "known_slow.txt"), "--fast", str(tmp_path / "fast.txt")])
    assert status != 0
    assert "timed no path" in capsys.readouterr().err
