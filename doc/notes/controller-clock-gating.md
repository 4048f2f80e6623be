# Clock gating of the controller

With the clock tree and the routed wiring in the power bench, the controller draws 82.8 uW from vddd at tt, against 45.4 uW for the synthesised netlist with estimated pin loads (`signoff sim signoff/volcas.toml power --corner tt`, routed netlist from `make flow`). It is now the largest item after the followers, and the macro's active power is 205.0 uW against 300 uW (binding) and 250 uW (stretch).

OpenSTA's power report of the routed controller at tt, with rough input activities, puts about 98 % of it on the clock: about 61 uW in the registers' clock pins and 29 uW in the tree and its wiring. Of the 63 registers, 18 load once a frame (code, the element pointer, valid_q, the overload flags, the frame counter and int_ph), 13 twice a frame, 14 up to four times, and 18 on every cycle. Gating the 18 once-a-frame registers would save about 14 uW after the gate's own cost, 7 % of the macro's power.

We did not gate them. A gate needs the kit's clock-gating cell in the RTL (or a latch and an AND gate that the flow has to recognise as one), which brings a clock-gating check, a second branch of the tree that the tree builder has to balance against the first, and a cell that the controller's testbenches, the model and the d_cosim controller would all have to simulate from the kit's Verilog. That is a new timing risk in a block that now has 0.170 ns of hold slack at the fast corner, for 14 uW, while the macro is 55 uW under its stretch row. If a later round needs the power, the once-a-frame registers are the place to start, and the tree builder's minimum of nine buffers for 63 sinks (15 sinks a leaf) is the next.
