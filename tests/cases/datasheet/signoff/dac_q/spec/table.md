| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| damping tail current over main tail current over 30 mismatch seeds, at Q setting 2 (dac_q code 6, where it is I_T) and the 2 MHz code's I_T, each read on one OTA tail device at the tail's drain voltage; 5 % of Q's window of 15 % a side, and one of the eight units left out reads 0.86 to 0.89 | at least 0.95, at most 1.05 | 0.97 |  | ss_cold sample 1 | 0.97 | 1.0197 | met |
