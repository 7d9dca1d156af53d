| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Input 1 dB compression at 5.5 GHz, single tone, 50 ohm source and load | at least -18 | -15.82 | dBm | ss_cold iref_scale=1.05 | -15.82 | -15.82 | met |
