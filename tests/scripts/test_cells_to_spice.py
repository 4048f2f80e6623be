import json
import os
import sys

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "..", "scripts"))
import cells_to_spice  # noqa: E402

LIBRARY = """.subckt sky130_fd_sc_hd__inv_1 A VGND VNB VPB VPWR Y
.ends
.subckt sky130_fd_sc_hd__nand2_1 A B VGND VNB VPB VPWR Y
.ends
"""


def netlist(cell_type="sky130_fd_sc_hd__nand2_1"):
    return {"modules": {"top": {
        "ports": {"a": {"direction": "input", "bits": [2, 3]},
                  "y": {"direction": "output", "bits": [4]},
                  "z": {"direction": "output", "bits": ["0"]}},
        "cells": {"u1": {"type": cell_type, "connections": {"A": [2], "B": [3], "Y": [5]}},
                  "u2": {"type": "sky130_fd_sc_hd__inv_1", "connections": {"A": [5], "Y": [4]}}},
        "netnames": {"mid": {"bits": [5], "hide_name": 0}}}}}


def run(tmp_path, data, library=LIBRARY):
    (tmp_path / "net.json").write_text(data if isinstance(data, str) else json.dumps(data))
    (tmp_path / "cells.spice").write_text(library)
    out = tmp_path / "out.spice"
    status = cells_to_spice.main([str(tmp_path / "net.json"), str(tmp_path / "cells.spice"),
                                  "--top", "top", "--subckt", "logic", "-o", str(out)])
    return status, out.read_text() if out.exists() else ""


def test_known_netlist(tmp_path):
    status, text = run(tmp_path, netlist())
    assert status == 0
    lines = text.splitlines()
    assert lines[1] == ".subckt logic a_1 a_0 y z vddd vss"
    assert "xu1 a_0 a_1 vss vss vddd vddd mid sky130_fd_sc_hd__nand2_1" in lines
    assert "xu2 mid vss vss vddd vddd y sky130_fd_sc_hd__inv_1" in lines
    assert "v_z z vss 0" in lines
    assert lines[-1] == ".ends logic"


def test_unknown_cell(tmp_path, capsys):
    status, text = run(tmp_path, netlist("sky130_fd_sc_hd__nor2_1"))
    assert status == 1 and text == ""
    assert "not in the cell library" in capsys.readouterr().err


def test_garbled_json(tmp_path, capsys):
    status, text = run(tmp_path, '{"modules": {"top": ')
    assert status == 1 and text == ""
    assert "cells_to_spice:" in capsys.readouterr().err


def test_missing_top(tmp_path, capsys):
    data = netlist()
    data["modules"] = {"other": data["modules"]["top"]}
    status, text = run(tmp_path, data)
    assert status == 1 and "module top is not in the netlist" in capsys.readouterr().err
