| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| loop phase margin, choppers static in either phase | at least 60 | 89.3 | deg | hot | 89.3 | 89.3 | met on the schematic |
