| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| top-plate common mode from the bias cell | at least 0.35, at most 0.45 | 0.41 | V |
