# Corner crossings

The four signoff corners move process, supply, temperature and the passives together. The crossings below pull them apart. Each was run once outside CI with every bench, through `signoff sim benches/crossings.toml BENCH --corner NAME --samples 0` (`make -j4 crossings` runs them all and writes `build/crossings/NAME.log`). `benches/crossings.toml` includes `signoff/orthoband.toml`, so lna_core is simulated from its extraction; the loop, mirror and op benches stay on the schematic, as in signoff. The ac, sp and noise benches were also run with `--schematic`. The wake bench ran at a precharge of one and of four cycles. The precharge bench, added after the other runs, ran once at the four crossings through `signoff sim benches/crossings.toml precharge --corner ss_bcs,ff_wcs,ff_cold,ff_hot_low --samples 0`.

| Crossing | Process | Supply | Temperature | Passives |
|---|---|---|---|---|
| ss_bcs | ss | 1.08 V | 85 C | bcs |
| ff_wcs | ff | 1.32 V | 85 C | wcs |
| ff_cold | ff | 1.32 V | -40 C | bcs |
| ff_hot_low | ff | 1.08 V | 85 C | bcs |

## Extracted core

| Figure | Limit | ss_bcs | ff_wcs | ff_cold | ff_hot_low |
|---|---|---|---|---|---|
| Gain, least over 6.5 to 9.5 GHz | ≥ 18 dB | 19.18 | 20.96 | 21.93 | 19.65 |
| Noise figure, worst | ≤ 5.5 dB | 3.82 | 3.55 | 2.37 | 3.72 |
| S11, worst | ≤ -7 dB | -11.00 | -11.02 | -12.18 | -11.17 |
| Group delay variation | ≤ 60 ps | 34.1 | 29.1 | 31.1 | 28.9 |
| mu, least over 0.1 to 20 GHz | ≥ 1 | 1.129 | 1.013 | 1.032 | 1.114 |
| iref pin headroom below vdda | ≥ 0.15 V | 0.37 | 0.68 | 0.73 | 0.46 |
| Bias loop phase margin (schematic) | ≥ 45° | 93.6 | 92.2 | 90.3 | 93.1 |
| M1 VDS above VDSAT (schematic) | ≥ 100 mV | 111.4 | 100.9 | 197.9 | **83.6** |
| M1 current, nominal (schematic) | 5.5 mA | 5.22 | 5.95 | 5.99 | 5.54 |
| M1 current error, nominal (schematic) | ≤ 10 % | 5.1 | 8.2 | 9.0 | 0.8 |
| Supply power, enabled | ≤ 12 mW at tt only | 8.55 | 13.57 | 13.65 | 9.76 |
| Power-down current | ≤ 10 µA | 1.76 | 3.46 | 2.21 | 2.87 |
| Start-up supply current error | ≤ 2 % | < 0.001 | < 0.001 | < 0.001 | < 0.001 |
| Wake supply current error at 100 ns, tpre 1 and 4 | ≤ 2 % | 0.007 | 0.124 | 0.033 | 0.009 |
| Wake gain error at 100 ns, tpre 1 and 4 | ≤ 1 dB | 0.002 | 0.006 | 0.002 | 0.002 |
| Wake supply current error after rdy | ≤ 2 % | 0.139 | 0.950 | 0.150 | 0.203 |
| Wake gain error after rdy | ≤ 1 dB | 0.006 | 0.057 | 0.001 | 0.014 |
| vdda droop inside the macro | ≤ 30 mV | 7.7 | 7.9 | 25.7 | 3.2 |
| Peak supply current against its final value | ≤ 2 | 1.07 | 1.16 | 1.37 | 1.10 |
| vcas drop with the precharge held, as a share of its drop once released | ≤ 0.5 | 0.234 | 0.157 | 0.155 | 0.180 |
| Precharge length against the tpre count | ≤ 0.25 cycles | 0.011 | 0.005 | 0.004 | 0.007 |
| Pulse energy gain after wake-up | ≥ 18 dB | 21.27 | 23.63 | 24.74 | 22.18 |
| Pulse energy gain in two enable windows | ≥ 18 dB | 21.27 | 23.63 | 24.74 | 22.18 |
| IIP3, two-tone (stretch) | ≥ -12 dBm | -14.30 | -12.54 | -13.44 | -13.16 |

## Schematic

| Figure | Limit | ss_bcs | ff_wcs | ff_cold | ff_hot_low |
|---|---|---|---|---|---|
| Gain, least over 6.5 to 9.5 GHz | ≥ 18 dB | 20.65 | 24.05 | 25.25 | 22.22 |
| Noise figure, worst | ≤ 5.5 dB | 4.02 | 3.42 | 2.26 | 3.72 |
| S11, worst | ≤ -7 dB | -10.15 | -11.01 | -11.52 | -10.76 |
| Group delay variation | ≤ 60 ps | 23.5 | 11.7 | 9.9 | 14.4 |
| mu, least over 0.1 to 20 GHz | ≥ 1 | 1.135 | 1.015 | 1.041 | 1.120 |

## What the crossings show

- **M1's headroom at ff_hot_low, missed.** At ff with 1.08 V and 85 C, M1 keeps only 83.6 mV above its saturation voltage, against the 100 mV of the own row `m1_headroom`, which the signoff corners hold (102.7 mV at ff_hot is the least). vcas follows the threshold voltage down at ff (0.863 V here, 0.885 V at ff_hot), so M1's drain sits at 0.302 V against 0.325 V at ff_hot. This stays a listed miss: raising vcas by 20 mV would take the replica cascode, 26 mV inside saturation at ff_hot, to its edge. Every RF figure at this crossing still holds its limit.
- **Supply power at ff with 1.32 V.** 13.57 and 13.65 mW, over the 12 mW that the specification states at typical only; the power row holds at tt (10.97 mW).
- **Thin margins.** mu is 1.013 at ff_wcs, the vdda droop 25.7 mV at ff_cold, and the extracted gain 19.18 dB at ss_bcs.
- **IIP3.** The stretch row misses at every crossing, as it does at tt.

## Mirror under mismatch at ss_cold and ff_hot

`signoff sim signoff/orthoband.toml mirror --corner ss_cold,ff_hot --samples 20` (schematic, the same 20 fixed seeds as the tt row):

| Corner | M1 current | Error, worst of 20 | Samples over 10 % |
|---|---|---|---|
| ss_cold | 5.13 to 5.53 mA | 6.78 % | 0 |
| ff_hot | 5.81 to 6.19 mA | 12.62 % | 5 |

The signoff row runs at tt, where the worst of 20 samples is 7.43 %. At ff_hot the systematic shift (+7.5 % before mismatch, `design_review.rst` V6) leaves too little room for the spread.
