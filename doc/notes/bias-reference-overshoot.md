# Bias: the reference input overdrove the mirror on enable

In power-down the reference switch is open and the bench source pulls the iref pin, and through the 4 kohm rppd the mirror gates, up to its own rail. On enable the NMOS legs started with about 1 V of gate drive, pulled the PMOS mirror gate far below its final value and drove vb1 to 0.85 V, so M1 reached 8 mA at ss_hot and g1 was still high when pre fell.

The fix shrinks the reference devices so that their gates discharge in a few ns (cascodes 20 x 0.5 um, long-channel units 10 x 1 um, at the cost of about 0.5 % more mismatch), takes the PMOS mirror's 100 uA from two legs, and parks the PMOS mirror gate at vdd1 in power-down with a small PMOS driven by `on`, so every wake-up starts from the same side.
