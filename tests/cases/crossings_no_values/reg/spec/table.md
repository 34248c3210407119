| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| V2V at the default trim code | 1.8 to 2.2 | 1.9461 | V | ff_cold | 1.9461 | 1.9912 | met on the schematic |
| phase margin of each feedback loop | at least 45 | 41.2 | deg | ss_hot | 41.2 | 80.3 | missed on the schematic |
