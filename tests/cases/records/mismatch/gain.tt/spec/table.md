| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| gain from the settled response to an external 1 mV step | at least 39.8, at most 40.2 | 39.99 | dB | tt | 39.99 | 39.99 | met on the schematic |
| gain from the settled response to the TM=10 step | at least 39.8, at most 40.2 | 39.99 | dB | tt | 39.99 | 39.99 | met on the schematic |
| gain from the settled response to an external 1 mV step, mismatch | at least 39.8, at most 40.2 | 40.16 | dB | tt sample 3 | 39.95 | 40.16 | met on the schematic |
| gain from the settled response to the TM=10 step, mismatch | at least 39.8, at most 40.2 |  | dB |  |  |  | not measured |
