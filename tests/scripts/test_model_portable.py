import os
import stat
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
sys.path.insert(0, os.path.join(ROOT, "scripts"))

import model_portable  # noqa: E402
import model_run  # noqa: E402

CASES = os.path.join(ROOT, "tests", "cases", "model")
TT_PARAMS = os.path.join(CASES, "tt_params.txt")


@pytest.fixture(scope="module")
def vvp(tmp_path_factory):
    return model_run.build(str(tmp_path_factory.mktemp("model")))


def fake(tmp_path, vvp, mode):
    """A stand-in for the Verilator build: the Icarus bench with its seed dropped or its codes altered."""
    path = tmp_path / f"fake_{mode}"
    path.write_text(f"""#!/usr/bin/env python3
import subprocess
import sys

mode = "{mode}"
args = [arg for arg in sys.argv[1:] if not (mode == "no_seed" and arg.startswith("+model_seed="))]
subprocess.run(["vvp", "-n", "{vvp}", *args], check=True, capture_output=True)
out = next(arg[5:] for arg in args if arg.startswith("+out="))
fields = open(out).read().split()
if mode == "last_code":
    fields[-1] = str(int(fields[-1]) + 1)
if mode == "short":
    fields = fields[:-1]
open(out, "w").write(" ".join(fields) + "\\n")
""")
    path.chmod(path.stat().st_mode | stat.S_IXUSR)
    return str(path)


def portable(tmp_path, icarus, verilator, params=TT_PARAMS):
    return model_portable.main(["--icarus", icarus, "--verilator", verilator, "--params", params,
                                "--codes", "64", "--seed", "3", "--out", str(tmp_path / "runs")])


def test_compare():
    model_portable.compare("case", [1, 2, 3], [1, 2, 3])
    with pytest.raises(model_portable.PortError, match="code 2 is 3 in Icarus and 4 in Verilator"):
        model_portable.compare("case", [1, 2, 3], [1, 2, 4])
    with pytest.raises(model_portable.PortError, match="code 0 is 5 in Icarus and 1 in Verilator"):
        model_portable.compare("case", [5, 2, 3], [1, 2, 3])
    with pytest.raises(model_portable.PortError, match="3 codes and Verilator 2"):
        model_portable.compare("case", [1, 2, 3], [1, 2])


def test_same_bench_passes(tmp_path, vvp, capsys):
    assert portable(tmp_path, vvp, vvp) == 0
    lines = capsys.readouterr().out.splitlines()
    assert [line.split(":")[0] for line in lines] == ["noise_off", "seed_3", "seed_4"]
    assert lines[0].endswith("0 apart from noise off")
    assert not lines[1].endswith(" 0 apart from noise off")


def test_one_code_apart_fails(tmp_path, vvp, capsys):
    assert portable(tmp_path, vvp, fake(tmp_path, vvp, "last_code")) == 1
    assert "noise_off: code 63" in capsys.readouterr().err


def test_short_record_fails(tmp_path, vvp, capsys):
    assert portable(tmp_path, vvp, fake(tmp_path, vvp, "short")) == 1
    assert "63 of 64 codes" in capsys.readouterr().err


def test_ignored_seed_fails(tmp_path, vvp, capsys):
    # one simulator on its default seed parts from the other at once
    assert portable(tmp_path, vvp, fake(tmp_path, vvp, "no_seed")) == 1
    assert "seed_3: code" in capsys.readouterr().err
    # both on it agree, but the two seeds then give one record
    ignored = fake(tmp_path, vvp, "no_seed")
    assert portable(tmp_path, ignored, ignored) == 1
    assert "seeds 3 and 4 give the same codes" in capsys.readouterr().err


def test_parameters_without_noise_fail(tmp_path, vvp, capsys):
    assert portable(tmp_path, vvp, vvp, os.path.join(CASES, "ideal_params.txt")) == 1
    assert "noise on gives the noise-off codes" in capsys.readouterr().err


def test_missing_simulator_fails(tmp_path, vvp, capsys):
    assert portable(tmp_path, vvp, str(tmp_path / "nothing")) == 1
    assert "cannot start" in capsys.readouterr().err


def test_missing_parameter_file_fails(tmp_path, vvp, capsys):
    assert portable(tmp_path, vvp, vvp, str(tmp_path / "nothing.txt")) == 1
    assert "cannot read" in capsys.readouterr().err
