| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Noise | below 150 | 120 | uVrms | slow_cold temp=85 | 100 | 120 | met on the schematic |
