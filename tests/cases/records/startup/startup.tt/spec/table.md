| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| bias within 5 % of final after PD falling | at most 25 | 14.075 | us | tt | 14.075 | 14.075 | met on the schematic |
| bias within 5 % of final after PD falling or a 10 us supply ramp, mismatch at each sign-off corner | at most 25 | 14.3 | us | tt sample 2 | 14 | 14.3 | met on the schematic |
