| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Gain of alpha | at least 10 | 8.5 | dB | c_two | 8.5 | 8.5 | missed on the schematic |
| Noise of alpha | at most 5 | 3.5 | mV | c_two | 3.5 | 3.5 | met on the schematic |
