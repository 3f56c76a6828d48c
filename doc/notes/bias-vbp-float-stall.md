# Bias: a floating vbp stalled the ss_cold transient

Once M4 ran on the kit's RF calibration, the wake bench at ss_cold did not finish 40 ns in 5 minutes, where tt finished 251 ns in 27 s. With M4 alone on `rfmode=1` the run stalled in the power-down phase, before enable. vbp had no DC path in power-down, because the load mirror was off and vdd2 was discharged, and the RF model's charge network at -40 C then needed a very small step.

The fix is `xload_park`, a 1 um PMOS that ties vbp to vdd2 while `on` is low, so M4 is held off. The wake bench at ss_cold now runs in about 2.5 minutes.
