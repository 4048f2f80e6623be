import os
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
sys.path.insert(0, os.path.join(ROOT, "scripts"))

import agree  # noqa: E402

CASES = os.path.join(ROOT, "tests", "cases", "agree")


def read_codes(name):
    with open(os.path.join(CASES, name)) as handle:
        return [int(field) for field in handle.read().split()]


def test_known_difference():
    model, transistors = read_codes("model_codes.txt"), read_codes("transistor_codes.txt")
    difference, apart = agree.compare(model, transistors)
    # the model reads 0.25 LSB higher on average, and three codes are 2 LSB apart
    assert difference == pytest.approx(0.25)
    assert apart == 3


def test_swapped_order_swaps_sign():
    model, transistors = read_codes("model_codes.txt"), read_codes("transistor_codes.txt")
    difference, apart = agree.compare(transistors, model)
    assert difference == pytest.approx(-0.25)
    assert apart == 3


def test_one_lsb_apart_is_not_counted():
    assert agree.compare([150] * 16, [149] * 16) == (pytest.approx(1.0), 0)
    assert agree.compare([149] * 16, [151] * 16) == (pytest.approx(-2.0), 16)


def test_short_record_fails():
    with pytest.raises(agree.AgreeError):
        agree.compare(read_codes("model_codes.txt")[:15], read_codes("transistor_codes.txt"))


def test_transistor_deck_sets_the_run():
    deck = agree.transistor_deck("/h.spice", "/n.spice", 1.71, 1.71, -0.3)
    lines = deck.splitlines()
    assert lines[0].startswith("VOLCAS wake-up")
    assert lines[1:3] == [".include /h.spice", ".include /n.spice"]
    # the bench's own default comes first, so the run's value wins
    assert deck.index(".param vdiff = 0.3") < deck.index(".param vdiff=-0.3") < deck.rindex(".end")
    assert ".param vdd=1.71" in deck and "$ROOT" not in deck


# Transistor record and the figures printed from it

VDD = 1.8
STEP = 5e-9
FRAME = 500e-9
VALID_RISE = 1920e-9


def write_record(path, code_values, vdiff=0.3, codes_kept=None):
    """A wrdata record on a 5 ns grid: pd crosses half its level at 102.5 ns and valid at 1922.5 ns."""
    kept = len(code_values) if codes_kept is None else codes_kept
    loads = [VALID_RISE + STEP + index * FRAME for index in range(len(code_values))]
    end = VALID_RISE + kept * FRAME + 100e-9
    lines = [" ".join(["time", *agree.code_reader.COLUMNS])]
    for step in range(int(round(end / STEP)) + 1):
        time = step * STEP
        loaded = [index for index, load in enumerate(loads) if load <= time]
        code = code_values[loaded[-1]] if loaded else 0
        bits = [VDD * ((code >> bit) & 1) for bit in range(7, -1, -1)]
        row = [time, VDD if time < 102.5e-9 else 0.0, VDD if time > VALID_RISE + STEP / 2 else 0.0, *bits,
               0.75 + vdiff / 2, 0.75 - vdiff / 2, VDD]
        lines.append(" ".join(f"{value:.6e}" for value in row))
    path.write_text("\n".join(lines) + "\n")
    return str(path)


def test_transistor_record_known_answer(tmp_path):
    codes, wanted, wakeup = agree.read_transistors(write_record(tmp_path / "codes.txt", [150, 157] * 8))
    assert codes == [150, 157] * 8
    # 0.3 V is 25.6 LSB above the code 127.5 that stands for 0 V
    assert wanted == pytest.approx(153.1)
    assert wakeup == pytest.approx(1820.0, abs=0.01)


def test_transistor_record_input_sign(tmp_path):
    _, wanted, _ = agree.read_transistors(write_record(tmp_path / "codes.txt", [102] * 16, vdiff=-0.3))
    assert wanted == pytest.approx(101.9)


@pytest.mark.parametrize("name, message", [("garbled_record.txt", "not numeric"), ("missing.txt", "cannot read")])
def test_bad_transistor_record_fails(name, message):
    with pytest.raises(agree.AgreeError, match=message):
        agree.read_transistors(os.path.join(CASES, name))


def test_short_transistor_record_fails(tmp_path):
    path = write_record(tmp_path / "codes.txt", [150, 157] * 8, codes_kept=12)
    with pytest.raises(agree.AgreeError, match="record ends"):
        agree.read_transistors(path)


def run_main(monkeypatch, tmp_path, capsys, record, measure):
    for name, value in {"SIGNOFF_VDD": "1.8", "SIGNOFF_HEADER": "/h.spice", "SIGNOFF_NETLIST": "/n.spice",
                        "SIGNOFF_DIR": str(tmp_path), "SIGNOFF_VDIFF": "0.3"}.items():
        monkeypatch.setenv(name, value)
    monkeypatch.setattr(agree, "transistor_codes", lambda *args: agree.read_transistors(record))
    monkeypatch.setattr(agree.model_params, "measure", measure)
    status = agree.main()
    output = capsys.readouterr()
    return status, output.out.splitlines(), output.err


def test_transistor_figures_before_the_model(monkeypatch, tmp_path, capsys):
    record = write_record(tmp_path / "codes.txt", [150, 157] * 8)
    monkeypatch.setattr(agree.model_run, "bench", lambda: "volcas_model.vvp")
    monkeypatch.setattr(agree.model_run, "run", lambda *args, **keywords: [151, 157] * 8)
    status, lines, _ = run_main(monkeypatch, tmp_path, capsys, record, lambda *args, **keywords: {})
    assert status == 0
    names = [line.split(" = ")[0] if " = " in line else line.split(":")[0] for line in lines]
    assert names == ["transistor codes", "transistor_error_lsb", "wakeup_ns", "model codes", "model_error_lsb",
                     "codes_apart", "mean_diff_lsb"]
    assert "transistor_error_lsb = 0.4000" in lines and "wakeup_ns = 1820.00" in lines
    assert "mean_diff_lsb = 0.5000" in lines


def test_model_failure_keeps_transistor_figures(monkeypatch, tmp_path, capsys):
    record = write_record(tmp_path / "codes.txt", [150, 157] * 8)

    def broken(*args, **keywords):
        raise agree.model_params.ParamError("the integrator frames deck prints no frame table")

    status, lines, error = run_main(monkeypatch, tmp_path, capsys, record, broken)
    assert status == 1
    assert lines == ["transistor codes: " + " ".join(["150 157"] * 8), "transistor_error_lsb = 0.4000",
                     "wakeup_ns = 1820.00"]
    assert "frame table" in error


def test_transistor_failure_prints_no_figure(monkeypatch, tmp_path, capsys):
    status, lines, error = run_main(monkeypatch, tmp_path, capsys, os.path.join(CASES, "garbled_record.txt"),
                                    lambda *args, **keywords: {})
    assert status == 1 and lines == []
    assert "not numeric" in error
