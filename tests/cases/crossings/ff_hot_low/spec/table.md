| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Input 1 dB compression at 5.5 GHz, single tone, 50 ohm source and load | at least -18 | -14.013 | dBm | ff_hot_low | -14.013 | -14.013 | met |
| Supply power, enabled, no signal | at most 16 | 17.2 | mW | ff_hot_low | 17.2 | 17.2 | missed |
| Supply power, enabled, no signal, at every corner against the typical limit | at most 16 | 17.2 | mW | ff_hot_low | 17.2 | 17.2 | missed (stretch) |
