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


# Transistor figures carried from the table

TABLE = """[[record]]
section = "spectrum"
corner = "tt"
sndr_db = 30.5
sfdr_db = 40.0
tone_bin = 5
decoupling = "without"
cpu_s = 9000
origin = "an earlier report"
command = "make spectrum-runs"

[[record]]
section = "floor"
name = "supply"
sndr_db = 27.0
sfdr_db = 35.0
origin = "an earlier report"
command = "make floor"

[[record]]
section = "accurate"
corner = "ss_cold"
codes = 128
sndr_db = 20.0
sfdr_db = 30.0
tone_bin = 3
cpu_s = 7891
origin = "an earlier report"
command = "make spectrum-accurate"
"""


def model_only_tree(root):
    """The model side of the runs alone: no transistor record in build/."""
    write(os.path.join(root, "spectrum/model_tt.codes"), "codes: " + " ".join(map(str, tone_record(256, 5, 3.6, 11))) + "\n")
    write(os.path.join(root, "floor/model.codes"), "codes: " + " ".join(map(str, tone_record(128, 3, 1.0, 7))) + "\n")
    write(os.path.join(root, "accurate_ss_cold_128/model.codes"),
          "codes: " + " ".join(map(str, tone_record(128, 3, 1.0, 7))) + "\n")


def carried_report(tmp_path, table=TABLE, save=False):
    table_path = tmp_path / "transistors.toml"
    table_path.write_text(table)
    out = tmp_path / "spectrum.md"
    argv = ["--build", str(tmp_path / "build"), "--out", str(out), "--transistors", str(table_path)]
    status = spectrum_report.main(argv + (["--save-transistors"] if save else []))
    return status, (out.read_text() if status == 0 else ""), table_path


def test_carried_transistor_figures(tmp_path):
    model_only_tree(str(tmp_path / "build"))
    status, text, _ = carried_report(tmp_path)
    assert status == 0
    cells = row(text, "| tt,")
    assert cells[1:5] == ["without", "30.5", "40.0", "5"]
    # the model's 3.6 LSB spur gives 28.9 dB against the carried 30.5
    assert float(cells[5]) == pytest.approx(28.9, abs=0.3)
    assert float(cells[6]) == pytest.approx(-1.6, abs=0.3)
    assert "2.50 h (9000 s)" in cells[9]
    assert "The transistor figures of tt are carried from" in text and "(an earlier report)" in text
    assert row(text, "| supply ")[2:4] == ["27.0", "35.0"]
    assert "no record" in row(text, "| base ")[2]
    assert float(row(text, "| model ")[2]) == pytest.approx(40.0, abs=1.0)
    accurate = row(text, "| ss_cold, 128 codes")
    assert accurate[1] == "20.0" and float(accurate[4]) == pytest.approx(40.0, abs=1.0)
    assert accurate[6] == "not met"


def test_record_in_build_wins_and_is_saved(tmp_path):
    build_tree(str(tmp_path / "build"), 3.6)
    status, text, table_path = carried_report(tmp_path, save=True)
    assert status == 0
    # the record's 3 LSB spur, not the carried 40 dB SFDR
    cells = row(text, "| tt,")
    assert cells[1] == "with" and float(cells[3]) != pytest.approx(40.0, abs=1.0)
    assert "The transistor figures of tt are carried" not in text
    saved = spectrum_report.read_table(str(table_path))
    assert saved["spectrum", "tt"].decoupling == "with"
    assert saved["spectrum", "tt"].sndr_db == pytest.approx(float(cells[2]), abs=0.051)
    assert "post.log, read by scripts/spectrum_report.py" in saved["spectrum", "tt"].origin
    assert saved["floor", "base"].cpu_s is None
    # entries with no record in build/ stay as they were
    assert saved["floor", "supply"].sndr_db == 27.0 and saved["accurate", "ss_cold", 128].cpu_s == 7891


def test_committed_table_is_in_the_writers_form():
    path = os.path.join(ROOT, "doc", "spectrum_transistors.toml")
    with open(path) as handle:
        assert spectrum_report.table_text(spectrum_report.read_table(path)) == handle.read()


@pytest.mark.parametrize("damage, words", [
    ('sndr_db = 30.5', 'sndr_db = nan'),
    ('sndr_db = 30.5', 'sndr_db = "30.5"'),
    ('section = "floor"', 'section = "flor"'),
    ('decoupling = "without"', 'decoupling = "some"'),
    ('origin = "an earlier report"\ncommand = "make floor"', 'command = "make floor"'),
    ('tone_bin = 3', 'tone_bin = 3\ncolour = "red"'),
    ('codes = 128', 'codes = 0'),
    ('[[record]]\nsection = "floor"', '[[record]\nsection = "floor"'),
])
def test_garbled_table_fails(tmp_path, damage, words):
    model_only_tree(str(tmp_path / "build"))
    assert damage in TABLE
    status, _, _ = carried_report(tmp_path, TABLE.replace(damage, words, 1))
    assert status == 1


def test_table_twice_fails(tmp_path):
    model_only_tree(str(tmp_path / "build"))
    status, _, _ = carried_report(tmp_path, TABLE + "\n" + TABLE.split("\n\n")[0] + "\n")
    assert status == 1


def test_missing_table_fails(tmp_path, capsys):
    model_only_tree(str(tmp_path / "build"))
    argv = ["--build", str(tmp_path / "build"), "--out", str(tmp_path / "out.md"),
            "--transistors", str(tmp_path / "absent.toml")]
    assert spectrum_report.main(argv) == 1
    assert "cannot read" in capsys.readouterr().err
    with pytest.raises(SystemExit):
        spectrum_report.main(["--build", str(tmp_path / "build"), "--save-transistors"])
