| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| V2V | 1.8 to 2.2 | 1.9461 | V |
