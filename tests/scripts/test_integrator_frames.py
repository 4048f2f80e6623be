import os
import re
import subprocess
import sys

import numpy as np
import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
sys.path.insert(0, os.path.join(ROOT, "scripts"))

from power import resolve  # noqa: E402

DECK = os.path.join(ROOT, "benches", "model", "integrator_frames.sp")
CONTROLS = ["smp_top", "int_rst", "int_ph", "int_en", "bias_en", "pd_a"]
FRAMES = 8
BEFORE = 4

CONTROLLER_BENCH = """`timescale 1ns/1ps
module frames_order_tb;
    localparam real HALF = 1000.0 / 48.0;
    logic clk = 1'b0, rst_n = 1'b0, pd = 1'b0, cmp = 1'b0;
    logic pd_a, smp_top, smp_in, clkc, bias_en, int_en, int_ph, int_rst, valid;
    logic [11:0] up_p, up_n, dn_p, dn_n;
    logic [7:0] code;

    volcas_ctrl ctrl (.*);

    initial forever #(HALF) clk = ~clk;
    initial #(3.5 * HALF) rst_n = 1'b1;

    // decisions alternate, so no code reaches a rail and every write is made
    always @(posedge clk) cmp <= ~cmp;

    always @(clk) begin
        #(HALF / 2.0);
        $display("half %b%b%b%b%b%b", smp_top, int_rst, int_ph, int_en, bias_en, pd_a);
    end

    initial #(300.0 * HALF) $finish;
endmodule
"""


def controller_halves(tmp_path):
    """Control levels at the middle of every half cycle of the controller, from its power-up."""
    bench = tmp_path / "frames_order_tb.sv"
    bench.write_text(CONTROLLER_BENCH)
    vvp = tmp_path / "frames_order_tb.vvp"
    built = subprocess.run(["iverilog", "-g2012", "-o", str(vvp), str(bench), os.path.join(ROOT, "rtl", "volcas_ctrl.sv")],
                           capture_output=True, text=True)
    assert built.returncode == 0, built.stderr
    done = subprocess.run(["vvp", "-n", str(vvp)], capture_output=True, text=True)
    assert done.returncode == 0, done.stdout + done.stderr
    return [tuple(int(bit) for bit in word) for word in re.findall(r"^half ([01]{6})$", done.stdout, re.MULTILINE)]


def deck_controls(text):
    """The deck's parameters and the sources that drive the integrator's controls, as a deck of their own."""
    text = re.sub(r"\n\+", " ", text)
    lines = [line for line in text.splitlines() if re.match(r"\s*\.(cs)?param\s", line, re.IGNORECASE)]
    sources = {}
    for line in text.splitlines():
        fields = line.split()
        if fields and fields[0][0].lower() == "v" and len(fields) > 3:
            sources[fields[1]] = line
    wanted, nodes = [], list(CONTROLS)
    while nodes:
        node = nodes.pop()
        assert node in sources, f"the deck drives no {node}"
        wanted.append(sources[node])
        negative = sources[node].split()[2]
        if negative != "0":
            nodes.append(negative)
    return lines, wanted


def deck_halves(tmp_path, deck_text):
    """Control levels of a deck at the middle of every half from BEFORE halves ahead of its reset's end."""
    params, sources = deck_controls(deck_text)
    deck = ["integrator frame controls", ".param vdd=1.8 vddd=1.8", *params, *sources, ".control",
            "let tstop = t0c + 8*framec + 15n", "tran 0.1n $&tstop 0 0.5n", "set wr_singlescale",
            "wrdata controls.txt " + " ".join(f"v({node})" for node in CONTROLS),
            'echo "t0 = $&t0c"', 'echo "half = $&h"', ".endc", ".end"]
    (tmp_path / "controls.sp").write_text("\n".join(deck) + "\n")
    done = subprocess.run(["ngspice", "-b", "controls.sp"], cwd=tmp_path, capture_output=True, text=True)
    log = done.stdout + done.stderr
    assert done.returncode == 0 and "Error" not in log, log
    start = float(re.search(r"^t0 = (\S+)", log, re.MULTILINE).group(1))
    half = float(re.search(r"^half = (\S+)", log, re.MULTILINE).group(1))
    table = np.loadtxt(tmp_path / "controls.txt")
    middles = start + (np.arange(-BEFORE, FRAMES * 24) + 0.5) * half
    levels = [np.interp(middles, table[:, 0], table[:, 1 + index]) > 0.9 for index in range(len(CONTROLS))]
    return [tuple(int(level[n]) for level in levels) for n in range(len(middles))]


def mismatches(tmp_path, deck_text):
    """Half cycles, counted from the reset's end, in which the deck's controls differ from the controller's."""
    controller = controller_halves(tmp_path)
    deck = deck_halves(tmp_path, deck_text)

    # align on the half in which int_rst falls
    reset_end = next(n for n in range(1, len(controller)) if controller[n - 1][1] and not controller[n][1])
    expected = controller[reset_end - BEFORE:reset_end + FRAMES * 24]
    assert len(expected) == len(deck)
    assert sum(levels[3] for levels in expected) == FRAMES * 3
    # the controller's first frame after the reset has int_ph high
    assert expected[BEFORE + 2][2] == 1 and expected[BEFORE + 1][2] == 0
    return [(n - BEFORE, dict(zip(CONTROLS, ours)), dict(zip(CONTROLS, theirs)))
            for n, (ours, theirs) in enumerate(zip(deck, expected)) if ours != theirs]


def test_deck_controls_follow_the_controller(tmp_path):
    found = mismatches(tmp_path, resolve(DECK, ROOT))
    assert not found, found[:3]


def test_phase_order_against_the_controller_is_caught(tmp_path):
    # int_ph starting high and falling at the first swap, as the deck once had it
    deck = resolve(DECK, ROOT)
    swapped = re.sub(r"(?m)^(vph int_ph 0 pulse\()0 \{vddd\}", r"\1{vddd} 0", deck)
    assert swapped != deck
    found = mismatches(tmp_path, swapped)
    assert found and all(ours["int_ph"] != theirs["int_ph"] for _, ours, theirs in found)
    assert [n for n, _, _ in found] == list(range(-BEFORE, FRAMES * 24))
