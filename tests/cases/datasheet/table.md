| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| VBG error from the typical nominal at each corner (X) | at least -20, at most 20 | -5.6 | mV | fast | -5.6 | 3.4 | met on the schematic |
| VBG error, mean -3 and +3 sigma of mismatch, untrimmed (X) | at least -20, at most 20 | -13.5 | mV | fast temp=-40 vdd=3.0, 3sigma of 4 samples | -13.5 | 13.5 | met on the schematic |
| supply rejection at 100 kHz (X, stretch) | at least 30 | 43.5 | dB | slow | 43.5 | 45.5 | met on the schematic (stretch) |
| VBG rise from code 0 to code +7 (X) | at least 14.1 | 12.5 | mV | slow | 12.5 | 25.5 | missed on the schematic (pending) |
| supply current with EN low (S) | at most 1 | 0.0028 | uA | fast | 6.5e-06 | 0.0028 | met on the schematic |
| largest difference between the model's VBG(T) and the transistors' (M) | at most 2 | 0.75 | mV | tt | 0.75 | 0.75 | met on the schematic |
