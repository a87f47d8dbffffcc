| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| bias within 5 % of final after PD falling | at most 25 | 30.5 | us | hot | 30.5 | 30.5 | missed on the schematic |
