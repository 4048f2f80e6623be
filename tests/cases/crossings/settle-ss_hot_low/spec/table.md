| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| buffer output error 40 ns after a one-LSB input step, into its stacked load (extracted) | at most 100 | 71.2 | uV | ss_hot_low | 71.2 | 71.2 | met on the schematic |
