# Write settling is set by a floating load

Each idle capacitor floats between two followers while it is written, so the differential time constant is C (2/gm + Rnear + Rfar) rather than C/gm. With the first follower (W = 20 um, L = 0.8 um) and quarter-size far switches, the tt schematic settle run gave a time constant of about 17 ns and 573 uV of error 40 ns after a one-LSB step, against 100 uV.

The follower current is fixed at four vbp units (20 uA), so gm can only grow by pushing the lvt device towards weak inversion. In a DC sweep of the follower alone (schematic, tt) gm stayed between 328 and 345 uS from W/L = 160/0.5 to 480/0.8, so width buys little once the device is near weak inversion.

A wide follower also slows the write. The follower that reads a floating stacked node (fp or fn) drags that node along through its gate capacitance while its output settles, and BF2 reads two such nodes. At ff_hot the settle run gave 130 uV at W/L = 240/0.5, 101 uV at 160/0.5 and 87 uV at 80/0.5. Shorter L is faster but costs gain through gds (65 uV but a gain of 0.92 at 80/0.35).

The cell now uses W/L = 90/0.45 (nf = 10), near and far write switches of 48 um and 24 um, and opens the far switch first (see the write injection note). The settle runs gave 70.7, 53.0 and 76.4 uV at tt, ss_cold and ff_hot (schematic).

Five current-source units instead of four (25 uA) would give 38.7 uV at ff_hot with an 80/0.5 follower (settle run, schematic), for about 7 uW more at 2 MS/s.

The figures above describe the design before the gain-ceiling change, with a 90/0.45 follower, four source units and a 24 um far switch. The cell now uses L = 0.5 um, five source units (25 uA) and an 8 um far switch, and the settle bench gives 66.7, 40.0 and 83.9 uV at tt, ss_cold and ff_hot on that schematic (see the note on the buffer gain ceiling); the figures on the extracted layout are in the README.
