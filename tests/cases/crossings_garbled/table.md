| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| -3 dB of the di/dt response, 300 fF on each output | at least 300 | 813.8 | MHz | ss_hot_low | 813.8 | 813.8 | met on the schematic |
| pickup coil against the differential input capacitance | at least 1.5 1.42 GHz | ss_hot_low | 1.42 | 1.42 | missed on the schematic |
