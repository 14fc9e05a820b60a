| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| largest on-resistance from bp to either segment net with q4 high, bp from 0.6 to 1.0 V, extracted cell; a lag under 1 degree against the segment's 0.12 pF at 6.2 MHz, the top f_c over the corners | at most 3700 | 2900 | ohm | sf_cold | 900 | 2900 | met |
