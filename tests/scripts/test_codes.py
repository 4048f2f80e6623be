import json
import math
import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "..", "scripts"))
import codes  # noqa: E402

VDD = 1.8
LSB = 3.0 / 256
STEP = 5e-9
FRAME = 500e-9
LEAD = 19 * 500e-9 / 24
PD_FALL = 97.5e-9
VALID_RISE = 1927.5e-9


def write_record(path, code_values, ideal_values, pd_pulse=False, swap_inputs=False, end=None):
    """A record on a 5 ns grid: pd falls at 97.5 ns, valid rises at 1927.5 ns."""
    count = len(code_values)
    end = end or VALID_RISE + count * FRAME + 100e-9
    loads = [VALID_RISE + index * FRAME for index in range(count)]
    header = ["time", *codes.COLUMNS]
    rows = []
    for step in range(int(end / STEP) + 1):
        time = step * STEP
        pd = VDD if time < 100e-9 else 0.0
        if pd_pulse and time < 50e-9:
            pd = 0.0
        valid = VDD if time > VALID_RISE else 0.0
        loaded = [index for index, load in enumerate(loads) if load < time]
        code = code_values[loaded[-1]] if loaded else 0
        bits = [VDD * ((code >> bit) & 1) for bit in range(7, -1, -1)]
        vdiff = 0.0
        for index, load in enumerate(loads):
            if abs(time - (load - LEAD)) < 100e-9:
                vdiff = (ideal_values[index] - 127.5) * LSB
        vinp, vinn = 0.75 + vdiff / 2, 0.75 - vdiff / 2
        if swap_inputs:
            vinp, vinn = vinn, vinp
        rows.append([time, pd, valid, *bits, vinp, vinn, VDD])
    with open(path, "w") as handle:
        handle.write(" ".join(header) + "\n")
        for row in rows:
            handle.write(" ".join(f"{value:.6e}" for value in row) + "\n")


def figures(capsys, argv):
    status = codes.main(argv)
    output = capsys.readouterr()
    values = {}
    for line in output.out.splitlines():
        if " = " in line:
            name, value = line.split(" = ")
            values[name] = float(value)
    return status, values, output.err


def test_wake_known_answer(tmp_path, capsys):
    record = tmp_path / "codes.txt"
    write_record(record, [153, 154] * 8, [153.1] * 16)
    status, values, _ = figures(capsys, ["wake", "--record", str(record)])
    assert status == 0
    assert values["wakeup_ns"] == pytest.approx((VALID_RISE - PD_FALL) * 1e9, abs=0.01)
    assert values["mean_error_lsb"] == pytest.approx(0.4, abs=1e-3)


def test_wake_uses_falling_pd_edge(tmp_path, capsys):
    record = tmp_path / "codes.txt"
    write_record(record, [100] * 16, [100.0] * 16, pd_pulse=True)
    status, values, _ = figures(capsys, ["wake", "--record", str(record)])
    assert status == 0
    assert values["wakeup_ns"] == pytest.approx((VALID_RISE - PD_FALL) * 1e9, abs=0.01)
    assert values["mean_error_lsb"] == pytest.approx(0.0, abs=1e-3)


def test_wake_input_sign(tmp_path, capsys):
    record = tmp_path / "codes.txt"
    write_record(record, [160] * 16, [160.0] * 16, swap_inputs=True)
    status, values, _ = figures(capsys, ["wake", "--record", str(record)])
    assert status == 0
    # swapped pins read as -32.5 LSB instead of +32.5
    assert values["mean_error_lsb"] == pytest.approx(65.0, abs=1e-3)


def test_sine_offset_and_average(tmp_path, capsys):
    record = tmp_path / "codes.txt"
    sine = [127 + round(100 * math.sin(index / 5)) for index in range(48)]
    write_record(record, sine, [code + 0.25 for code in sine])
    status, values, _ = figures(capsys, ["sine", "--record", str(record)])
    assert status == 0
    assert values["error_rms_lsb"] == pytest.approx(0.25, abs=1e-3)

    alternating = [code + (0.5 if index % 2 else -0.5) for index, code in enumerate(sine)]
    write_record(record, sine, alternating)
    status, values, _ = figures(capsys, ["sine", "--record", str(record)])
    assert status == 0
    assert values["error_rms_lsb"] == pytest.approx(0.0, abs=1e-3)


def test_missing_file(tmp_path, capsys):
    status, values, error = figures(capsys, ["wake", "--record", str(tmp_path / "none.txt")])
    assert status == 1 and not values
    assert "cannot read" in error


def test_garbled_line(tmp_path, capsys):
    record = tmp_path / "codes.txt"
    write_record(record, [100] * 16, [100.0] * 16)
    lines = record.read_text().splitlines()
    lines[40] = lines[40].replace("e", "x", 1)
    record.write_text("\n".join(lines) + "\n")
    status, values, error = figures(capsys, ["wake", "--record", str(record)])
    assert status == 1 and not values
    assert "not numeric" in error


def test_missing_column(tmp_path, capsys):
    record = tmp_path / "codes.txt"
    write_record(record, [100] * 16, [100.0] * 16)
    text = record.read_text().replace("v(valid)", "v(other)", 1)
    record.write_text(text)
    status, values, error = figures(capsys, ["wake", "--record", str(record)])
    assert status == 1 and not values
    assert "lacks the columns v(valid)" in error


def test_truncated_record(tmp_path, capsys):
    record = tmp_path / "codes.txt"
    write_record(record, [100] * 16, [100.0] * 16, end=VALID_RISE + 10 * FRAME)
    status, values, error = figures(capsys, ["wake", "--record", str(record)])
    assert status == 1 and not values
    assert "ends after 10 of 16" in error


@pytest.mark.parametrize("after_last_ns, status", [(30, 0), (20, 1)])
def test_record_may_end_just_after_the_last_code(tmp_path, capsys, after_last_ns, status):
    # the decks stop soon after the last code loads, because each code is read 25 ns after it
    record = tmp_path / "codes.txt"
    write_record(record, [100] * 16, [100.0] * 16, end=VALID_RISE + 15 * FRAME + after_last_ns * 1e-9)
    assert figures(capsys, ["wake", "--record", str(record)])[0] == status


def test_no_valid_edge(tmp_path, capsys):
    record = tmp_path / "codes.txt"
    write_record(record, [100] * 16, [100.0] * 16, end=1500e-9)
    status, values, error = figures(capsys, ["wake", "--record", str(record)])
    assert status == 1 and not values
    assert "no rising edge" in error


CASES = os.path.join(os.path.dirname(__file__), "..", "cases", "codes_half_rate.json")


@pytest.mark.parametrize("case", ["alternating_low_first", "alternating_high_first", "offset_and_step",
                                  "negative_offset"])
def test_half_rate_and_offset(tmp_path, capsys, case):
    with open(CASES) as handle:
        wanted = json.load(handle)[case]
    record = tmp_path / "codes.txt"
    count = len(wanted["codes"])
    write_record(record, wanted["codes"], [wanted["ideal"]] * count)
    status, values, _ = figures(capsys, ["offset", "--record", str(record), "--codes", str(count)])
    assert status == 0
    assert values["half_rate_lsb"] == pytest.approx(wanted["half_rate_lsb"], abs=1e-3)
    assert values["offset_lsb"] == pytest.approx(wanted["offset_lsb"], abs=1e-3)


def test_wake_prints_half_rate(tmp_path, capsys):
    record = tmp_path / "codes.txt"
    write_record(record, [149, 157] * 8, [153.0] * 16)
    status, values, _ = figures(capsys, ["wake", "--record", str(record)])
    assert status == 0
    assert values["half_rate_lsb"] == pytest.approx(-4.0, abs=1e-3)
    assert values["code_low"] == 149 and values["code_high"] == 157


def test_wake_code_range_either_order(tmp_path, capsys):
    record = tmp_path / "codes.txt"
    for pair in ([3, 250], [250, 3]):
        write_record(record, pair * 8, [126.5] * 16)
        status, values, _ = figures(capsys, ["wake", "--record", str(record)])
        assert status == 0
        assert values["code_low"] == 3 and values["code_high"] == 250


def test_odd_count_fails(tmp_path, capsys):
    record = tmp_path / "codes.txt"
    write_record(record, [100] * 7, [100.0] * 7)
    status, values, error = figures(capsys, ["offset", "--record", str(record), "--codes", "7"])
    assert status == 1 and not values
    assert "odd and even" in error
