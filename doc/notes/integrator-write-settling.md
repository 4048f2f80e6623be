# Write settling is set by a floating load

Each idle capacitor floats between two followers while it is written, so the differential time constant is C (2/gm + Rnear + Rfar) rather than C/gm. With the first follower (W = 20 um, L = 0.8 um) and quarter-size far switches, the tt schematic settle run gave a time constant of about 17 ns and 573 uV of error 40 ns after a one-LSB step, against 100 uV.

The follower current is fixed at four vbp units (20 uA), so gm can only grow by pushing the lvt device towards weak inversion. We measured gm/Id of 12 at W/L = 40/0.8 and 17 at 160/0.5 (schematic operating point, tt). Shorter L costs gain because gds rises (0.968 intrinsic at L = 0.8, 0.952 at L = 0.5), and a longer L at the same width slowed the write again (181 uV at W/L = 160/0.8).

The cell now uses W/L = 160/0.5 (nf = 16) and write switches of 32 um and 16 um, which gave about 9.4 ns and 93 uV at tt in the schematic settle run. That leaves little margin at ff_hot, where gm/Id drops with temperature.
