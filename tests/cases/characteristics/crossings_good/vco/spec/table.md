| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| osc_low | at most 600 | 610.2 | MHz | ff_125C_1v71 | 279.39 | 610.2 | missed on the schematic |
| osc_high | at least 1200 | 1318.4 | MHz | ss_n40C_1v71 | 1318.4 | 2030.3 | met on the schematic |
