| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Gain of amplifier 2 | at least 30 | 29.5 | dB | slow | 29.5 | 38.8 | missed on the schematic |
| Gap \| both edges | at least 2, at most 10 | 11.5 | ns | tt din=-0.3 | 4.2 | 11.5 | missed on the schematic |
| SNDR on the model | at least 70 |  | dB |  |  |  | not measured |
