| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Cutoff at code 16 | at least 0.7, at most 1.4 | 0.8 | MHz | slow_cold code=16 | 0.8 | 1.35 | met on the schematic |
| Cutoff at code 16, low side nearer | at least 0.7, at most 1.4 | 0.72 | MHz | slow_cold code=16 | 0.72 | 1.1 | met on the schematic |
| Noise | at most 150 | 120 | uVrms | slow_cold temp=85 | 100 | 120 | met on the schematic |
| Phase margin | at least 55 | 65 | deg | fast_hot code=31 | 65 | 88 | met on the schematic |
| Cell gain | at least 100 | 95.5 |  | fast_hot code=31 | 95.5 | 300 | missed on the schematic |
| Model agreement | at most 3 |  | % |  |  |  | not measured |
