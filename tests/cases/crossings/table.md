| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| switch_ron | at most 5 | 3.4086 | kohm | ss_1v62_m40c_rclow | 3.4086 | 3.4086 | met |
| stability | at least 60 | 58.2 | deg | ss_1v62_m40c_rclow | 58.2 | 77.4 | missed |
| gain | at least 4.9, at most 5.1 |  |  |  |  |  | not measured |
