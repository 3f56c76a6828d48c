# Power: the headers drew 3.4 times the final current on enable

The wake bench's supply wire (1 nH, 0.1 ohm) showed what the ideal source hid. The first header driver pulled both header gates down with an 8 um NMOS in about 1 ns. At ss_cold the supply current peaked at 27.0 mA, 3.39 times its final 7.97 mA, 1.1 ns after pwr_n fell, and vdda at the macro dipped 86.6 mV. The design-time bench put the dip at ff_hot at 177 mV. Until the headers conduct, the macro's vdda carries only about 1 pF, so the wire rings near 5 GHz at any fast current edge.

The fix ramps each header gate through an rppd resistor and pulls it up through a PMOS, so that turn-off stays fast. The wake bench now reads at most 1.09 times the final current and dips of 5.9 to 17.0 mV over the four corners, 7.8 mV at ss_cold.
