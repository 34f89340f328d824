| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| first clock edge | at most 3.5 | 4.2 | ms | slow_hot tramp=1m | 1.1 | 4.2 | missed on the schematic |
| oscillator frequency | at least 2.5, at most 32 | 6.99 | kHz | slow_hot tramp=10u | 6.99 | 6.99 | met on the schematic |
| oscillator power | reported | 0.97 | nW | slow_hot tramp=10u | 0.97 | 0.97 | printed |
