| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| the loop locks | at least 1 | 0 |  | ss_hot | 0 | 1 | missed on the schematic |
| static error | at most 50 | 39.2 | ps | tt | 39.2 | 39.2 | not measured |
| jitter estimate | at most 8 | 3.76 | ps | tt | 3.76 | 3.76 | met on the schematic |
