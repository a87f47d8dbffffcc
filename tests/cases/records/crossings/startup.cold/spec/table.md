| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| bias within 5 % of final after PD falling | at most 25 | 7.81 | us | cold | 7.81 | 7.81 | met on the schematic |
