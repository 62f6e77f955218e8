| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| width of the test row | at least 1, at most 3 | 3.4 | um | fast | 1.2 | 3.4 | missed on the schematic |
| noise of the test row at slow | at most 5 | 4 |  | slow | 4 | 4 | met on the schematic |
| count of the test row | at least 4 | 4 |  | typical | 4 | 6 | met on the schematic |
| errors of the test row at slow and two temperatures | at most 0 | 9 |  | slow temp=-40.0 | 2 | 9 | missed on the schematic |
