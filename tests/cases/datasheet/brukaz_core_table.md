| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| output voltage at which the collector currents balance, core alone (X) | at least -20, at most 20 | 8.5 | mV | tt temp=125 | -3.5 | 8.5 | met |
