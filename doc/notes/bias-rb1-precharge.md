# Bias: g1 misses its final value when pre lasts one clock cycle

With the stage-1 values of Cs2 = 5 pF and Rb1 = 9.8 kohm, g1 settles through Rb1 with a time constant of about 53 ns once pre falls. The precharge bypass from vb1 to g1 must therefore leave g1 within a few mV of its final value, but at ss_cold g1 and vb1 sit at 0.74 V, where neither half of the bypass gate conducts well from a 1.08 V pre. With pre high for 8 ns after the headers turn on (tpre = 1, pre falling 16 ns after en), the supply current 92 ns after the headers turned on was 2.1 % low at tt, 6.2 % at ss_hot and 17.6 % at ss_cold. With pre high for 16 ns or longer the supply current at every corner is within 1.2 % of final.

The bypass PMOS has its n-well on vb1 and 40 um of width, which removes its body effect and cut the ss_cold supply-current error at 16 ns from 3.1 % to 1.1 %. The remaining fix is in stage 1: with Rb1 = 2 kohm and the same Cs2 (an 11 ns time constant), every corner settles within 0.4 % at tpre = 1. Rb1 is now 2 kohm (see `wake-rb1-settling.md`).
