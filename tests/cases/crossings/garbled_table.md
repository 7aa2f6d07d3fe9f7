| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| switch_ron | at most 5 | 3.4086 | kohm | met
