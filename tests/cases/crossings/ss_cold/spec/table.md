| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Input 1 dB compression at 5.5 GHz, single tone, 50 ohm source and load | at least -18 | -16.054 | dBm | ss_cold | -16.054 | -16.054 | met |
| Supply power, enabled, no signal | at most 16 | 12.726 | mW | ss_cold | 12.726 | 12.726 | met |
| Supply power, enabled, no signal, at every corner against the typical limit | at most 16 | 12.726 | mW | ss_cold | 12.726 | 12.726 | met (stretch) |
| Supply power, enabled, no signal, with iref 5 % high | at most 16 | 13.36 | mW | ss_cold iref_scale=1.05 | 13.36 | 13.36 | met |
