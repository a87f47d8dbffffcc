| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| bias within 5 % of final after PD falling | at most 25 | 16.44 | us | ss_cold | 16.44 | 16.44 | met on the schematic |
| bias within 5 % of final after PD falling or a 10 us supply ramp, mismatch at each sign-off corner | at most 25 |  | us |  |  |  | not measured |
