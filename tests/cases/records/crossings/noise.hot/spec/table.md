| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| input-referred noise, 0.5 to 250 Hz (estimate from .noise) | at most 1 |  | uVrms |  |  |  | not measured |
| input-referred noise, stretch (estimate from .noise) | at most 0.6 |  | uVrms |  |  |  | not measured |
