# Bias: M1 ran 5 to 7 % under the replica ratio

With M1 and its replica both at M1's finger density, M1 carried 5.24 mA at tt instead of the replica ratio times the replica current. The lumped Ls carries its Q = 10 series resistance (2.3 ohm for 0.46 nH) at DC as well, so M1's source sits 13 mV above vss and its VGS is short by that much.

The fix puts a rppd of the replica ratio times that resistance (21 ohm for 1:9) under the replica's sources, so both see the same source drop at their own current. The value follows Ls and must be changed with it.
