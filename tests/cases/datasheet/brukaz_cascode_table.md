| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| highest collector voltage under the cascodes (X) | at most 1.4 | 1.2275 | V | tt temp=125 vdd=3.6 | 1.2125 | 1.2275 | met |
