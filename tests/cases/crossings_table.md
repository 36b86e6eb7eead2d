| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Delay of p2d after p2, falling edges | at least 1 | 2.03 | ns | sf | 2.03 | 2.03 | met on the schematic |
| Gap from p1d falling to p2 rising | at least 2, at most 10 | 1.5 | ns | sf | 1.5 | 1.5 | missed on the schematic |
