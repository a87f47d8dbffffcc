| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| residual input offset after chopping, untrimmed, mismatch | at least -100, at most 100 | 35 | uV | tt sample 2 | -20 | 35 | met on the schematic |
| chopper ripple at OUT, mismatch | at most 80 | 29.9 | mVpp | tt sample 2 | 10 | 29.9 | met on the schematic |
| chopper ripple at OUT, mismatch, stretch | at most 30 | 29.9 | mVpp | tt sample 2 | 10 | 29.9 | met on the schematic (stretch) |
| input offset that the tester reads in TM=01, untrimmed, mismatch | at least -100, at most 100 | 37 | uV | tt sample 2 | -19 | 37 | met on the schematic |
