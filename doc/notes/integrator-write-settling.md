# Write settling is set by a floating load

Each idle capacitor floats between two followers while it is written, so the differential time constant is C (2/gm + Rnear + Rfar) rather than C/gm. With the first follower (W = 20 um, L = 0.8 um) and quarter-size far switches, the tt schematic settle run gave a time constant of about 17 ns and 573 uV of error 40 ns after a one-LSB step, against 100 uV.

The follower current is fixed at four vbp units (20 uA), so gm can only grow by pushing the lvt device towards weak inversion. In a DC sweep of the follower alone (schematic, tt) gm stayed between 328 and 345 uS from W/L = 160/0.5 to 480/0.8, so width buys little once the device is near weak inversion.

A wide follower also slows the write. The follower that reads a floating stacked node (fp or fn) drags that node along through its gate capacitance while its output settles, and BF2 reads two such nodes. At ff_hot the settle run gave 130 uV at W/L = 240/0.5, 101 uV at 160/0.5 and 87 uV at 80/0.5. Shorter L is faster but costs gain through gds (65 uV but a gain of 0.92 at 80/0.35).

The cell now uses W/L = 90/0.45 (nf = 10), near and far write switches of 48 um and 24 um, and opens the far switch first (see the write injection note). The settle runs gave 70.7, 53.0 and 76.4 uV at tt, ss_cold and ff_hot (schematic).

Five current-source units instead of four (25 uA) would give 38.7 uV at ff_hot with an 80/0.5 follower (settle run, schematic), for about 7 uW more at 2 MS/s.

The figures above describe the design before the gain-ceiling change, with a 90/0.45 follower, four source units and a 24 um far switch. That change went to L = 0.5 um, five source units (25 uA) and an 8 um far switch, and the settle bench gave 66.7, 40.0 and 83.9 uV at tt, ss_cold and ff_hot on that schematic (see the note on the buffer gain ceiling).

## Hot crossings

With five units the extracted integrator met the row at the three sign-off corners (67.9, 41.0 and 84.4 uV at tt, ss_cold and ff_hot in the clean-clone CI run of c350f1a), but missed it at 85 C with every pairing of devices and passives except fast devices with low R and C. BF2 was the slower buffer every time.

The follower current comes from ibias and does not grow with temperature. At 85 C the mobility falls, so gm drops at the same current and the write switches lose drive as well, and both terms of the time constant grow. ff_hot is the only hot sign-off corner, and it pairs the heat with fast devices and low R and C, which is why the miss stayed hidden until the crossings took in typical and slow devices at 85 C.

We went to six source units (30 uA) on each follower, with the follower, switches and capacitors unchanged. The sixth unit pair fits in the existing buffer rows, so the layout's bounding box stays at 80261 um2. Settle bench, extracted integrator, nominal devices (`signoff sim benches/crossings.toml settle --corner NAME`):

| corner | devices, supply, temperature, R and C | five units (uV) | six units (uV) |
|---|---|---|---|
| tt | tt, 1.8 V, 27 C, typical | 67.9 | 30.9 |
| ss_cold | ss, 1.71 V, -40 C, high | 41.0 | 14.0 |
| ff_hot | ff, 1.89 V, 85 C, low | 84.4 | 42.2 |
| tt_hot_low | tt, 1.71 V, 85 C, typical | 105.7 | 53.4 |
| tt_hot_high | tt, 1.89 V, 85 C, typical | 103.1 | 51.8 |
| ss_hot_low | ss, 1.71 V, 85 C, high | 128.1 | 65.0 |
| ss_hot_high | ss, 1.89 V, 85 C, high | 127.1 | 65.2 |
| ff_hot_low | ff, 1.71 V, 85 C, low | 87.0 | 43.8 |
| ff_hot_rc_high | ff, 1.89 V, 85 C, high | 141.1 | 77.4 |

The five-unit figures at tt, ss_cold and ff_hot are those of the CI run, ff_hot_low that of the earlier crossing runs, and the others come from single runs of the same bench. The error falls to between 0.34 and 0.55 of its five-unit value. If the write settles as one exponential, 141.1 uV after a 5.86 mV step means 40 ns is only 3.7 time constants, so a time constant some 15 % shorter halves the error.

The buffer gain moved little, from 0.969 to 0.968 at tt and ff_hot and from 0.969 to 0.972 at ss_cold (buffer bench, extracted, nominal devices). At the two hot crossings where it had been lowest it rose, from 0.934 to 0.947 at ss_hot_low and from 0.946 to 0.967 at ff_hot_rc_high. We have not separated the causes of that rise. Over 20 mismatch samples at each sign-off corner the gains lay between 0.9674 and 0.9696 at tt, 0.9710 and 0.9755 at ss_cold and 0.9662 and 0.9695 at ff_hot (`signoff sim signoff/volcas.toml buffer --corner NAME --samples 20`).

The cost is 10.5 uW at tt. The power bench gave 73.8 uW in the followers and 205.0 uW in all, against 63.3 and 194.5 uW with five units (`signoff sim signoff/volcas.toml power --corner tt`). The power-down current at ff_hot stayed at 0.228 uA (pd bench). A follower bias that grows with temperature would cost less at tt, but volcas_bias has no reference that moves with temperature, and the plain mirror from ibias with one more unit already holds the row at every corner.

