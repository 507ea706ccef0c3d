| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| static_phase_cold | at least -60, at most 60 | 63.4 | ps | ff_125C_1v71, 3sigma of 3 samples | -44.61 | 63.4 | missed on the schematic |
| Dead zone \| worst sample | at most 10 | 8 | % | ff_125C_1v71 sample 3 | 3.3 | 8 | met on the schematic |
