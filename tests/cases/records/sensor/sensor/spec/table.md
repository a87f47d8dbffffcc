| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| AVDD at which the headroom sensor shows ok again as AVDD rises slowly, mismatch | at most 1.62 |  | V |  |  |  | not measured |
| headroom sensor's trip above the knee of the core's cascode branch as AVDD falls slowly, mismatch | at least 0 |  | mV |  |  |  | not measured |
