| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| input-referred noise, 0.5 to 250 Hz (estimate from .noise) | at most 1 | 0.49587 | uVrms | cold | 0.49587 | 0.49587 | met on the schematic |
| input-referred noise, stretch (estimate from .noise) | at most 0.6 | 0.49587 | uVrms | cold | 0.49587 | 0.49587 | met on the schematic (stretch) |
