| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| difference of the two sides' capacitance on lp over their mean at 2 MHz, extracted cb over 30 mismatch seeds, which sets the common-mode to differential conversion at lp; held to the OTA coupler's 0.5% side mismatch | at most 0.5 | 0.03605 | % | sf_cold sample 2 | 0.01 | 0.03605 | met |
