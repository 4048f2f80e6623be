import os
import sys

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "..", "scripts"))
import pd_nodes  # noqa: E402

PINS = {"vdda": 1.89, "vddd": 1.89, "vref": 1.5, "vinp": 0.9, "vinn": 0.6, "ibias": 1.889}


def write_raw(path, nodes, points=2):
    names = ["time", *nodes]
    lines = ["Title: test", "Plotname: Transient Analysis", "Flags: real",
             f"No. Variables: {len(names)}", f"No. Points: {points}", "Variables:"]
    lines += [f"\t{index}\t{name}\tvoltage" for index, name in enumerate(names)]
    lines.append("Values:")
    for point in range(points):
        lines.append(f" {point}\t{point * 1e-9:e}")
        lines += [f"\t{value:e}" for value in nodes.values()]
    path.write_text("\n".join(lines) + "\n")


def run(path, capsys):
    status = pd_nodes.main(["--raw", str(path)])
    output = capsys.readouterr()
    figures = [line for line in output.out.splitlines() if " = " in line]
    return status, figures, output.err


def test_counts_a_node_between_rails(tmp_path, capsys):
    nodes = dict(PINS)
    nodes.update({"xdut.tp": 0.0001, "xdut.vbp": 1.885, "xdut.gate_p": 0.905,
                  "xdut.fp": 0.41, "xdut.bottom": 1.499, "i(vvdda)": 0.4})
    write_raw(tmp_path / "pd.raw", nodes)
    status, figures, _ = run(tmp_path / "pd.raw", capsys)
    assert status == 0
    assert figures == ["floating_nodes = 1"]


def test_missing_pin(tmp_path, capsys):
    nodes = {name: value for name, value in PINS.items() if name != "vref"}
    nodes["xdut.tp"] = 0.0
    write_raw(tmp_path / "pd.raw", nodes)
    status, figures, error = run(tmp_path / "pd.raw", capsys)
    assert status == 1 and not figures
    assert "lacks the pins vref" in error


def test_truncated_raw(tmp_path, capsys):
    nodes = dict(PINS)
    nodes["xdut.tp"] = 0.0
    write_raw(tmp_path / "pd.raw", nodes)
    text = (tmp_path / "pd.raw").read_text().splitlines()
    (tmp_path / "pd.raw").write_text("\n".join(text[:-2]) + "\n")
    status, figures, error = run(tmp_path / "pd.raw", capsys)
    assert status == 1 and not figures
    assert "not a whole number of points" in error


def test_not_a_raw_file(tmp_path, capsys):
    (tmp_path / "pd.raw").write_text("garbage\n")
    status, figures, error = run(tmp_path / "pd.raw", capsys)
    assert status == 1 and "not an ASCII raw file" in error


def test_no_macro_nodes(tmp_path, capsys):
    write_raw(tmp_path / "pd.raw", dict(PINS))
    status, figures, error = run(tmp_path / "pd.raw", capsys)
    assert status == 1 and "no node inside xdut" in error
