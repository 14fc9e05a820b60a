| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| high-pass corner of the input coupler of the extracted OTA alone, 85 C, every process corner | at most 20 | 6.1604 | kHz | fs_hot temp=85 | 0.013038 | 6.1604 | met |
| difference of a between the two sides over their mean, each side's share of a differential input, extracted OTA at the 2 MHz code | at most 0.5 | 0.1 | % | tt | 0.1 | 0.1 | met |
