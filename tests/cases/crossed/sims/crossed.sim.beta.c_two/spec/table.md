| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Level of beta | at most 1 |  |  |  |  |  | not measured |
