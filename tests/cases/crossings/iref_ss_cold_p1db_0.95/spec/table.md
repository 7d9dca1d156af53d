| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Input 1 dB compression at 5.5 GHz, single tone, 50 ohm source and load | at least -18 | -16.31 | dBm | ss_cold iref_scale=0.95 | -16.31 | -16.31 | met |
