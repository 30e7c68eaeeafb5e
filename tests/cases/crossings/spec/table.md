| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Output power | at least 5 | 6.909 | dBm | ff_low_hot | 6.909 | 10.171 | met on the schematic |
