# Corner crossings

The four signoff corners move process, supply, temperature and the passives together. The crossings below pull them apart, and each was run once outside CI with the short benches, through `signoff sim benches/crossings.toml BENCH --corner NAME` (`make crossings` runs them all). The figures are schematic figures from those runs. The wake bench was run at a precharge of one cycle only, the shortest, since it leaves the most settling to do by 100 ns.

| Crossing | Process | Supply | Temperature | Passives |
|---|---|---|---|---|
| ss_bcs | ss | 1.08 V | 85 C | bcs |
| ff_wcs | ff | 1.32 V | 85 C | wcs |
| ff_cold | ff | 1.32 V | -40 C | bcs |
| ff_hot_low | ff | 1.08 V | 85 C | bcs |

| Figure | Limit | ss_bcs | ff_wcs | ff_cold | ff_hot_low |
|---|---|---|---|---|---|
| Gain, least over 6.5 to 9.5 GHz | ≥ 18 dB | 18.47 | 19.79 | 20.43 | 18.76 |
| Noise figure, worst | ≤ 5.5 dB | 3.96 | 3.59 | 2.51 | 3.81 |
| S11, worst | ≤ -7 dB | -13.8 | -15.2 | -16.1 | -14.3 |
| Group delay variation | ≤ 60 ps | 9.9 | 21.8 | 24.4 | 19.8 |
| mu, least over 0.1 to 20 GHz | ≥ 1 | 1.42 | 1.29 | 1.37 | 1.42 |
| Bias loop phase margin | ≥ 45° | 95.1 | 93.8 | 92.3 | 94.7 |
| iref pin headroom below vdda | ≥ 0.15 V | 0.47 | 0.76 | 0.77 | 0.56 |
| Pulse energy gain | ≥ 18 dB | 19.76 | 21.91 | 22.38 | 20.52 |
| Wake supply current error, one-cycle precharge | ≤ 2 % | 0.003 | 0.001 | 0.032 | 0.007 |
| Wake gain error, one-cycle precharge | ≤ 1 dB | 0.001 | 0.004 | 0.001 | 0.001 |

Every crossing holds every limit. The thinnest margin is the gain at ss_bcs, 0.47 dB above its limit, which is also where the least gain of the signoff corners sits (ss_hot, 18.65 dB). Note that neither has layout parasitics yet.
