# Pulse benches: the step grid did not force steps, and the gain read low

The pulse and duty benches carried a grid source with edges every 5 ps from 5 ns before each pulse, meant to force 5 ps steps. ngspice did not take them: the pulse bench at tt had 342 time points over 115 to 126 ns and steps of up to 200 ps inside the pulse. Its pulse gain read 23.41 dB, against 23.65 dB when the same deck ran with 1 ps breakpoints over 118.5 to 123 ns (a run outside signoff, made while the model's pulse record was compared with it). The error made the row pessimistic, not optimistic.

The grid sources are gone, and both benches set the truncation error tolerance trtol to 1 in place of 7. The pulse bench at tt then reads 23.63 dB with 5322 points in the record, against 2894 before (`signoff sim signoff/orthoband.toml pulse --corner tt`, extracted core).
