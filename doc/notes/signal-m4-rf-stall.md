# Signal path: M4's RF model stalled the start-up transient

With M4 on `rfmode=1`, the `startup` bench at tt did not finish in 24 minutes, where it used to take under 2. The supply ramp starts at 0 V, and near zero bias the RF model of the PMOS load (non-quasi-static charge with five collocation points, substrate and well networks) forced steps of about 1 ps at 55 ms an iteration. A 60 ns piece of the ramp ran in 15 s with M4 on `rfmode=0` and timed out after 5 minutes with it on `rfmode=1`. Tying vbp to vdd2 and discharging vdd1 and vdd2 in power-down did not help here, and neither did a larger charge tolerance.

The fix keeps M4 on the low-frequency calibration, one finger an instance. Its gate sits at RF ground behind 0.5 pF, so the RF gate network matters little there. At ss_hot on the schematic without the estimated loads, the least gain reads 21.05 dB with M4 on `rfmode=0` and 20.80 dB on `rfmode=1`, the noise figure 3.89 dB in both, and mu 1.081 against 1.086. The 0.25 dB is a known optimism of the figures.
