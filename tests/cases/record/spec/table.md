| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| S21 at 2.44 GHz | at least 8 | 11.2 | dB | ff_cold | 11.2 | 11.2 | met |
