| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| high-pass corner of the input coupler of the extracted OTA alone, 85 C, every process corner | at most 20 | 2.3077 | kHz | ff_cold temp=85 | 0.013014 | 2.3077 | met |
