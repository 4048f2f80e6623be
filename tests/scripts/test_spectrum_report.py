import math
import os
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
sys.path.insert(0, os.path.join(ROOT, "scripts"))

import spectrum_report  # noqa: E402

CASES = os.path.join(ROOT, "tests", "cases", "spectrum_report")


def tone_record(length, tone_bin, spur, spur_bin):
    """Codes of a 100 LSB tone and a smaller in-band spur, so SNDR is near 20 log(100 / spur)."""
    return [round(127.5 + 100 * math.sin(2 * math.pi * tone_bin * n / length + 0.3)
                  + spur * math.sin(2 * math.pi * spur_bin * n / length + 1.1)) for n in range(length)]


def write(path, text):
    os.makedirs(os.path.dirname(path), exist_ok=True)
    with open(path, "w") as handle:
        handle.write(text)


def build_tree(root, model_spur):
    write(os.path.join(root, "spectrum/tt/spec/spectrum/tt_bin_5.0_codes_256.0/run.sp"),
          "VOLCAS spectrum record\nxdecap vdda vss volcas_decap\n.end\n")
    write(os.path.join(root, "spectrum/tt/spec/spectrum/tt_bin_5.0_codes_256.0/post.log"),
          "codes: " + " ".join(map(str, tone_record(256, 5, 3.0, 11))) + "\nhalf_rate_lsb = 0.1\n")
    write(os.path.join(root, "spectrum/model_tt.codes"),
          "codes: " + " ".join(map(str, tone_record(256, 5, model_spur, 11))) + "\n")
    with open(os.path.join(CASES, "time.txt")) as handle:
        write(os.path.join(root, "spectrum/tt.time"), handle.read())
    write(os.path.join(root, "floor/base.codes"), "codes: " + " ".join(map(str, tone_record(128, 3, 6.0, 7))) + "\n")


def report(tmp_path):
    out = tmp_path / "spectrum.md"
    assert spectrum_report.main(["--build", str(tmp_path / "build"), "--out", str(out)]) == 0
    return out.read_text()


def row(text, start):
    return next(line for line in text.splitlines() if line.startswith(start)).split(" | ")


def test_known_records(tmp_path):
    build_tree(str(tmp_path / "build"), 3.6)
    text = report(tmp_path)
    cells = row(text, "| tt,")
    assert cells[1] == "with"
    # 20 log(100 / 3) = 30.5 dB and 20 log(100 / 3.6) = 28.9 dB, rounding noise aside
    assert float(cells[2]) == pytest.approx(30.5, abs=0.3)
    assert float(cells[4]) == 5
    assert float(cells[5]) == pytest.approx(28.9, abs=0.3)
    assert cells[7] == "met"
    assert cells[8] == "not run"
    assert "2.50 h" in cells[9]
    assert float(row(text, "| base ")[2]) == pytest.approx(24.4, abs=0.3)
    assert "not run" in row(text, "| ss, 1.71 V")[2]
    assert "no record" in row(text, "| supply ")[2]
    assert "Not run (`make card-spread`)" in text


def test_model_far_below_is_not_met(tmp_path):
    build_tree(str(tmp_path / "build"), 6.0)
    cells = row(report(tmp_path), "| tt,")
    assert float(cells[6]) == pytest.approx(-6.0, abs=0.4)
    assert cells[7] == "not met"


def test_card_spread_figures(tmp_path):
    build_tree(str(tmp_path / "build"), 3.6)
    write(str(tmp_path / "build/card_spread/results.txt"), "# seed sndr_db\n1 70.0\n2 64.0\n3 75.0\n4 68.0\n")
    cells = row(report(tmp_path), "| 4 |")
    assert [cell.strip(" |") for cell in cells] == ["4", "64.0", "69.0", "1 (25 %)"]


def test_record_spread_figures(tmp_path):
    build = tmp_path / "build"
    build_tree(str(build), 3.6)
    write(str(build / "spectrum/spread_tt.txt"),
          "sndr_db: 70.1 80.2 75.3\nrecords = 3\nleast_db = 70.10\nmedian_db = 75.30\ngreatest_db = 80.20\n")
    write(str(build / "spectrum/spread_ideal.txt"),
          "records = 2\nleast_db = 71.00\nmedian_db = 77.50\ngreatest_db = 84.00\n")
    text = report(tmp_path)
    assert row(text, "| tt,")[8] == "70.1 / 75.3 / 80.2"
    assert "gives 71.0 / 77.5 / 84.0 dB" in text


def test_deck_without_decoupling(tmp_path):
    build = tmp_path / "build"
    build_tree(str(build), 3.6)
    write(str(build / "spectrum/tt/spec/spectrum/tt_bin_5.0_codes_256.0/run.sp"), "VOLCAS spectrum record\n.end\n")
    assert row(report(tmp_path), "| tt,")[1] == "without"


@pytest.mark.parametrize("damage", ["time", "record", "spread", "record spread"])
def test_garbled_input_fails(tmp_path, damage):
    build = tmp_path / "build"
    build_tree(str(build), 3.6)
    if damage == "time":
        write(str(build / "spectrum/tt.time"), "Command being timed: signoff\n")
    elif damage == "record":
        write(str(build / "spectrum/model_tt.codes"), "codes: 12 13 x4\n")
    elif damage == "spread":
        write(str(build / "card_spread/results.txt"), "1 70.0\n2\n")
    else:
        write(str(build / "spectrum/spread_tt.txt"), "records = 3\nleast_db = 70.10\nmedian_db = x\n")
    assert spectrum_report.main(["--build", str(build), "--out", str(tmp_path / "out.md")]) == 1


def test_accurate_records(tmp_path):
    build = str(tmp_path / "build")
    build_tree(build, 3.6)
    # transistors with a 10 LSB spur (about 20 dB), the model with a 1 LSB spur (about 40 dB)
    write(os.path.join(build, "accurate_ss_cold_128/record.codes"),
          "codes: " + " ".join(map(str, tone_record(128, 3, 10.0, 7))) + "\n")
    write(os.path.join(build, "accurate_ss_cold_128/model.codes"),
          "codes: " + " ".join(map(str, tone_record(128, 3, 1.0, 7))) + "\n")
    with open(os.path.join(CASES, "time.txt")) as handle:
        write(os.path.join(build, "accurate_ss_cold_128/run/time.log"), handle.read())
    write(os.path.join(build, "accurate_tt_64/placeholder"), "")
    text = report(tmp_path)
    cells = row(text, "| ss_cold, 128 codes")
    assert float(cells[1]) == pytest.approx(20.0, abs=0.5)
    assert float(cells[4]) == pytest.approx(40.0, abs=1.0)
    assert float(cells[5]) > 18
    assert cells[6] == "not met"
    assert "no record" in row(text, "| tt, 64 codes")[1]


def test_accurate_folder_misnamed(tmp_path, capsys):
    build = str(tmp_path / "build")
    build_tree(build, 3.6)
    write(os.path.join(build, "accurate_ss_cold/record.codes"), "codes: 1 2\n")
    assert spectrum_report.main(["--build", build, "--out", str(tmp_path / "spectrum.md")]) == 1
    assert "accurate_CORNER_CODES" in capsys.readouterr().err
