| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| VBG error from the typical nominal on the whole extracted macro, 3.0 and 3.6 V at -40 and 125 C (X) | at least -20, at most 20 | 8.1296 | mV | slow temp=125 vdd=3.6 | -6.8128 | 8.1296 | met |
