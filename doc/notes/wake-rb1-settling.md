# Wake: one-cycle precharge left g1 settling past 100 ns

With tpre at one cycle, pre falls 16 ns after the enable edge. The first Rb1 of 9.8 kohm then recharged g1 through Cs2 (5 pF) with a time constant of about 53 ns. The precharge bypass of Rb1 conducts poorly at 0.7 to 0.75 V with a 1.08 V supply, so g1 was still far from vb1 when pre fell. The wake bench read a supply current error of 2.57 % at tt 100 ns after enable (limit 2 %), and the bias block's own bench showed 6.2 % at ss_hot and 17.6 % at ss_cold.

The fix is Rb1 of 2 kohm, which brings the time constant to about 11 ns. The wake bench now reads 0.003 % at tt and 0.22 % at ss_cold with tpre at one cycle. The cost is 0.14 dB of noise figure at tt (3.02 to 3.16 dB).
