| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| mean of the first 16 valid codes after wake-up minus the DC input, nominal devices (transistors) | at least -0.5, at most 0.5 | 0.61 | LSB | ss_hot_low vdiff=0.3 | 0.61 | 0.61 | missed on the schematic |
| pd falling to the first valid code, 4 conversion periods (transistors) | at most 2000 | 1818 | ns | ss_hot_low vdiff=0.3 | 1818 | 1818 | met on the schematic |
