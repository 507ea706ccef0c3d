| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| osc_low | at most 600 | 610.2 | MHz | ff_125C_1v71 | 279.39 | 610.2 | missed on the schematic |
