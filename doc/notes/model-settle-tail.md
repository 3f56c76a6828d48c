# Model: one settling time constant missed the slow tail of the bias

With one state for the enable, the fit to the supply current of `benches/model/settle.sp` at tt (extracted core) took a release time constant of 0.55 ns (rms error 6.6 % of the supply current). The current jumps to 8.1 mA within 1 ns of the precharge's release and then creeps to 9.1 mA over 40 ns. One state reached 9.13 mA at 30 ns, where the core draws 8.96 mA.

A second state now follows the first with its own time constant, and a fitted share of the output follows it. At tt the tail has a share of 9 % and 12.7 ns, and the model reads 9.00 mA at 30 ns. The rest of the rms error, 4 to 7 % over the corners, is the current spike inside the precharge, which a first-order state does not follow. At ss_hot and ss_cold the release itself is slow (13 to 16 ns); that is design review finding V7.
