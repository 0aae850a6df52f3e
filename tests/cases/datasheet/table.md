| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| VBG error from the typical nominal at each corner (X) | at least -20, at most 20 | -5.6 | mV | fast | -5.6 | 3.4 | met on the schematic |
| VBG error, mean -3 and +3 sigma of mismatch, untrimmed (X) | at least -20, at most 20 | -13.5 | mV | fast temp=-40 vdd=3.0, 3sigma of 4 samples | -13.5 | 13.5 | met on the schematic |
| supply rejection at 100 kHz (X, stretch) | at least 30 | 43.5 | dB | slow | 43.5 | 45.5 | met on the schematic (stretch) |
| largest VBG step between neighbouring trim codes, -31 to +31 (X) | at most 4 | 1.7 | mV | tt temp=125 vdd=3.0 | 0.8 | 1.7 | met on the schematic |
| largest VBG step between neighbouring trim codes, -31 to +31 (X) | at most 1.2 | 1.25 | mV | tt temp=27 vdd=3.3 | 1.0 | 1.25 | missed on the schematic (pending) |
| VBG shift of code +31 against code 0 (X) | at least 25 | 19.84 | mV | fast temp=27 vdd=3.3 | 19.84 | 31.0 | missed on the schematic (pending) |
| lowest VBG error after trim, mean -3 sigma of mismatch (X) | at least -5 | -3.3 | mV | fast, 3sigma of 3 samples | -3.3 | 0.3 | met on the schematic |
| highest VBG error after trim, mean +3 sigma of mismatch (X) | at most 5 | 2.8 | mV | fast, 3sigma of 3 samples | -0.8 | 2.8 | met on the schematic |
| highest VBG error after trim, mean +3 sigma of mismatch (X, stretch) | at most 2 | 2.8 | mV | fast, 3sigma of 3 samples | -0.8 | 2.8 | missed on the schematic (stretch) |
| supply current with EN low (S) | at most 1 | 0.0028 | uA | fast | 6.5e-06 | 0.0028 | met on the schematic |
| largest difference between the model's VBG(T) and the transistors' (M) | at most 2 | 0.75 | mV | tt | 0.75 | 0.75 | met on the schematic |
