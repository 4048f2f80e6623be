#!/usr/bin/env python3
"""Writes cells/volcas_integrator.sch."""

from sheet import Sheet

N, P, PL, PH = "nfet_01v8", "pfet_01v8", "pfet_01v8_lvt", "pfet_01v8_hvt"

FOLLOWER_W, FOLLOWER_L, FOLLOWER_NF = 90, 0.5, 10
WRITE_NEAR_W, WRITE_FAR_W = 48, 8
BIAS_SWITCH_W = 8
SOURCE_UNITS = 6
VTCM_CAP_W = 44
CAP_UNIT_W = 15.65

s = Sheet("volcas_integrator", "CSB integrator, chopped PMOS followers and ping-pong capacitors", columns=8)
for kind, net in (("iopin", "tp"), ("iopin", "tn"), ("iopin", "fp"), ("iopin", "fn"), ("ipin", "vbp"),
                  ("ipin", "vtcm"), ("ipin", "bias_en"), ("ipin", "int_en"), ("ipin", "int_ph"),
                  ("ipin", "int_rst"), ("ipin", "pd_a"), ("iopin", "vdda"), ("iopin", "vss")):
    s.port(kind, net)

s.group("input buffers")
for port, inverted, buffered in (("int_en", "en_b", "en"), ("bias_en", "bias_b", "bias"), ("int_ph", "ph_b", "ph"),
                                 ("int_rst", "rst_b", "rst"), ("pd_a", "pd_b", "pd")):
    s.inv(inverted, port, inverted)
    s.inv(buffered, inverted, buffered)

s.group("break-before-make delays",
        "Each stage is a long-channel inverter into a MIM, then a squaring inverter, "
        "about 2 to 3 ns at tt and at least 1 ns at ff_hot.")
for stage, source, delayed in (("dl1", "en", "d1"), ("dl2", "d1", "d2"), ("dl3", "d2", "d3"), ("dl4", "d3", "d4"),
                                ("dl5", "ph", "phd")):
    s.inv(f"{stage}_x", source, f"{stage}_x", "slow stage", wn=0.42, wp=1.26, ln=1, lp=1)
    s.mim(None, f"{stage}_x", "vss", 5, 5, "delay load, 54 fF MIM, linear over the swing")
    s.inv(stage, f"{stage}_x", delayed, "squares up the slow edge")
s.inv("phd_b", "phd", "phd_b")

# At the frame start the far write switches open with en, the near ones with d2, the inputs with d3 and the
# bias with d4. With the far plate already floating, the near switch charge lands mostly on the near-plate
# parasitic and moves the written voltage about 20 times less. Inputs and writes both connect at d3.
s.group("write, input, park and bias enables")
s.nor("run", ["rst", "pd"], "run")
s.inv("hold", "run", "hold")
s.nand("wf_b", ["en", "d3", "run"], "wf_b")
s.inv("wf", "wf_b", "wf")
s.nand("wn_b", ["d2", "d3", "run"], "wn_b")
s.inv("wn", "wn_b", "wn")
for phase, select in (("e", "ph_b"), ("o", "ph")):
    s.nand(f"wf{phase}_b", ["wf", select], f"wf{phase}_b",
           "long pull-ups, so the far write switches turn off over about 1 ns and most of their charge "
           "returns to the follower", wp=0.84, lp=0.5)
    s.nand(f"wn{phase}_b", ["wn", select], f"wn{phase}_b",
           "fast pull-ups, so the near switches are fully off well before the inputs open", wp=2, lp=0.15)
s.nand("ino_b", ["d3", "ph_b", "run"], "ino_b")
s.inv("ino", "ino_b", "ino")
s.nand("ine_b", ["d3", "ph", "run"], "ine_b")
s.inv("ine", "ine_b", "ine")
s.nor("park", ["en", "d4"], "park")
s.nor("bon_n", ["bias", "d4"], "bon_n")
s.nor("bon", ["bon_n", "pd"], "bon")
s.nor("bias_off", ["bon", "pd"], "bias_off")

s.group("stack and reset enables", "The stack switches change only after phd agrees with ph, so they break before make.")
s.nor("sto_n", ["ph", "phd", "hold"], "sto_n")
s.inv("sto_b", "sto_n", "sto_b")
s.inv("sto", "sto_b", "sto")
s.nor("ste_n", ["ph_b", "phd_b", "hold"], "ste_n")
s.inv("ste_b", "ste_n", "ste_b")
s.inv("ste", "ste_b", "ste")
s.nor("rstv", ["rst_b", "pd"], "rstv")

# Keep the current-source gates on vbp at all times. Switching them to vdda kicked vbp by hundreds of mV at h19,
# and the bias diode could not restore it before h21.
s.group("followers", "Six vbp units feed each follower through a switch in the drain path.")
for follower in ("a1", "b1", "a2", "b2"):
    out, gate, source = f"out_{follower}", f"g_{follower}", f"cs_{follower}"
    s.mos(None, P, source, "vbp", "vdda", "vdda", 2, 1,
          "six vbp units, 30 uA; fewer leave the write over 100 uV at 40 ns at 85 C, where gm falls and the switches weaken",
          mult=SOURCE_UNITS)
    s.mos(None, PL, out, "bias_off", source, source, BIAS_SWITCH_W, 0.35,
          "bias switch, lvt with its well on the current-source side so it conducts with the output near 0.6 V",
          nf=2)
    s.mos(None, PL, "vss", gate, out, out, FOLLOWER_W, FOLLOWER_L,
          "lvt follower, bulk on source, close to weak inversion at 30 uA; at L = 0.5 its gds moves the gain "
          "a third less over corners than at 0.45, and a larger gate slowed the write and pulled more charge from vtcm",
          nf=FOLLOWER_NF)
    s.mos(None, N, gate, "park", "vtcm", "vss", 0.42, 0.15, "parks the follower gate on vtcm")
    s.mos(None, N, gate, "pd", "vss", "vss", 0.42, 0.15, "power-down clamp")
    s.mos(None, N, out, "pd", "vss", "vss", 0.42, 0.15, "power-down clamp")
    s.mos(None, N, source, "pd", "vss", "vss", 0.42, 0.15,
          "power-down clamp; through the PMOS bias switch alone this node stayed 0.2 V up at ss_cold")

# follower a reads the floating far plate of the stack, follower b the other side
s.group("input chopper")
for follower, odd, even in (("a1", "fp", "fn"), ("b1", "tn", "tp"), ("a2", "fp", "fn"), ("b2", "fn", "fp")):
    s.mos(None, N, f"g_{follower}", "ino", odd, "vss", 0.42, 0.15, "input switch, odd frames, minimum size for low injection")
    s.mos(None, N, f"g_{follower}", "ine", even, "vss", 0.42, 0.15, "input switch, even frames")

s.group("integration capacitors",
        "Each capacitor is stacked between a top plate and a comparator input, "
        "or written between two follower outputs, or reset to vtcm.")
for cap, near, far, stack, near_writer, far_writer, write in (
        ("co1", "tp", "fp", "sto", "out_a1", "out_b1", "o"),
        ("ce1", "tn", "fn", "ste", "out_a1", "out_b1", "e"),
        ("co2", "tn", "fn", "sto", "out_b2", "out_a2", "o"),
        ("ce2", "tp", "fp", "ste", "out_b2", "out_a2", "e")):
    near_plate, far_plate = f"{cap}_n", f"{cap}_f"
    s.mim(None, far_plate, near_plate, CAP_UNIT_W, CAP_UNIT_W,
          "1 pF as two units, mirrored about the centre of the capacitor row; the capm plate is the far plate "
          "because its parasitic is the small one", mf=2)
    s.mos(None, N, near_plate, stack, near, "vss", 2, 0.15, "stack switch near vtcm, NMOS is enough")
    s.mos(None, N, far_plate, stack, far, "vss", 1, 0.15, "stack switch on the floating side, small for a low far-plate parasitic")
    s.mos(None, PL, near_plate, f"wn{write}_b", near_writer, near_writer, WRITE_NEAR_W, 0.35,
          "near write switch, lvt in the follower well, so no body effect; it opens last, so it can be wide", nf=4)
    s.mos(None, PL, far_plate, f"wf{write}_b", far_writer, far_writer, WRITE_FAR_W, 0.35,
          "far write switch, small because its charge grows with the output level and stays on the capacitor, "
          "which raised the gain of the far side by about 3 % at 24 um", nf=2)
    for plate in (near_plate, far_plate):
        s.mos(None, N, plate, "rstv", "vtcm", "vss", 0.42, 0.15, "reset to vtcm")
        s.mos(None, N, plate, "pd", "vss", "vss", 0.42, 0.15, "power-down clamp")

# The followers draw their gate charge from vtcm when the bias turns on at h19, and the vtcm follower in
# volcas_bias can only source current. This local reservoir holds the kick down.
s.group("vtcm reservoir")
s.mim(None, "vtcm", "vss", VTCM_CAP_W, VTCM_CAP_W, "about 4 pF, about twice the vtcm MIM of volcas_bias")

s.group("stacked nodes")
for node in ("fp", "fn"):
    s.mos(None, N, node, "pd", "vss", "vss", 0.42, 0.15, "power-down clamp")

s.save()
