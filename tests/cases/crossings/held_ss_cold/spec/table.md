| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Input 1 dB compression at 5.5 GHz, single tone, 50 ohm source and load | at least -18 | -16.2 | dBm | ss_cold steps=1 | -16.2 | -16.2 | met |
