| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| smallest rise of I_T between neighbouring fc codes on the transistor DAC over 30 mismatch seeds, a tenth of the fine range's unit of about 0.21 uA, so that a code that leaves I_T where it was fails | at least 20 | 150 | nA | tt sample 1 | 150 | 206 | met |
