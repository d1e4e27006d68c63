| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Gain of alpha | at least 10 | 12.5 | dB | c_one | 12.5 | 12.5 | met on the schematic |
| Noise of alpha | at most 5 | 7.25 | mV | c_one | 7.25 | 7.25 | missed on the schematic |
