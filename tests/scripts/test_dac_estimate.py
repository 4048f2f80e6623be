import os
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "..", "scripts"))
import dac_estimate  # noqa: E402

CASES = os.path.join(os.path.dirname(__file__), "..", "cases")
NOMINAL = np.array([16.0] * 7 + [8, 4, 2, 1, 0.5])


def weights(name):
    steps, caps = dac_estimate.read_steps(os.path.join(CASES, name))
    return dac_estimate.weights_from_steps(steps, caps)


def test_ideal_weights():
    up, down = weights("dac_steps_ideal.txt")
    assert up == pytest.approx(NOMINAL)
    assert down == pytest.approx(NOMINAL)


def test_ideal_sndr():
    # no mismatch: the ideal loop gives 80.1 dB at OSR 8 (within 0.3 dB)
    up, down = weights("dac_steps_ideal.txt")
    assert dac_estimate.estimate(up, down, "dwa") == pytest.approx(80.1, abs=0.3)


def test_worst_error_high_first():
    # +0.2 LSB on capacitor 11 raised, then -0.1 LSB on 10 and 3 lowered
    up, down = weights("dac_steps_high_first.txt")
    assert up[0] == pytest.approx(16.2)
    assert down[1] == pytest.approx(15.9)
    assert down[8] == pytest.approx(3.9)
    worst, signed, cap = dac_estimate.worst_error(up, down, NOMINAL)
    assert (worst, signed, cap) == (pytest.approx(0.2), pytest.approx(0.2), 11)


def test_worst_error_low_last():
    # +0.1 LSB on capacitors 11 and 10, then -0.2 LSB on capacitor 3 lowered
    up, down = weights("dac_steps_low_last.txt")
    worst, signed, cap = dac_estimate.worst_error(up, down, NOMINAL)
    assert (worst, signed, cap) == (pytest.approx(0.2), pytest.approx(-0.2), 3)


def test_printed_figures(capsys):
    assert dac_estimate.main(["--steps", os.path.join(CASES, "dac_steps_low_last.txt")]) == 0
    out = capsys.readouterr().out
    assert "worst_error_lsb = 0.2000" in out
    assert "worst_error_cap = 3" in out


def test_sar_codes_and_selection():
    sar = dac_estimate.Sar(NOMINAL, NOMINAL, "dwa")
    pointer = 0
    for value, expected in [(0.3, 128), (-0.7, 127), (57.5, 185), (-100.2, 27), (127.4, 255), (-127.9, 0)]:
        code, level = sar.convert(value)
        assert code == expected
        assert level == pytest.approx(expected - 127.5)
        pointer = (pointer + (code >> 5)) % 7
        assert sar.pointer == pointer


def test_rotation_shapes_element_errors():
    # alternating element errors of 0.3 LSB; the rotation must move them out of band
    up = NOMINAL + np.array([0.3, -0.3, 0.3, -0.3, 0.3, -0.3, 0.0, 0, 0, 0, 0, 0])
    shaped = dac_estimate.estimate(up, up, "dwa", "dwa")
    fixed = dac_estimate.estimate(up, up, "dwa", "none")
    assert shaped > 70
    assert fixed < 60


def test_missing_file(capsys):
    assert dac_estimate.main(["--steps", os.path.join(CASES, "dac_steps_absent.txt")]) == 1
    assert "cannot read" in capsys.readouterr().err


def test_missing_step():
    with pytest.raises(dac_estimate.WeightError, match="lacks the steps n r 4"):
        dac_estimate.read_steps(os.path.join(CASES, "dac_steps_missing.txt"))


def test_garbled_step():
    with pytest.raises(dac_estimate.WeightError, match="step 19 is not numeric"):
        dac_estimate.read_steps(os.path.join(CASES, "dac_steps_garbled.txt"))


def test_wrong_sign(tmp_path):
    path = tmp_path / "steps.txt"
    path.write_text("p s 0 -0.003\n")
    with pytest.raises(dac_estimate.WeightError, match="wrong sign for the s half"):
        dac_estimate.read_steps(str(path))


def test_unknown_arrangement():
    with pytest.raises(dac_estimate.WeightError, match="10 capacitors match no DAC arrangement"):
        dac_estimate.layout(10)
