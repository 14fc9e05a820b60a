| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| current of one dac_fc unit (W 2, L 8) on the reference at 10 uA of iref, at vbt of the 2 MHz code, over iref/24; the range step of the fc code moves by half its error, and a reference short of one of its 24 units reads 1.047 to 1.049 | at least 0.98, at most 1.02 | 1.009 |  | sf_cold | 1.004 | 1.009 | met |
