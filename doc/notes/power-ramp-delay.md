# Power: one slow gate ramp delayed the bias settling at rdy

The first ramp drove both header gates from one node through 1.5 kohm. vdda dipped 5.8 mV at ss_cold and 13 mV at ff_hot, but vdd1 reached 90 % only 3.9 ns after pwr_n fell at ss_cold, against 1.2 ns with the old driver. With tpre at one cycle the precharge then had 4 ns of full supply in place of 7, g1 stood at 0.50 V instead of 0.64 V when pre fell, and the supply current in the 2 ns after rdy's rise was 2.1 % below its final value, against 0.9 % with the old driver. These figures are from the design-time bench with the committed bias block.

A coupling capacitor that kicked the gate toward the headers' threshold made vdd1 quicker but dipped vdda by 31 to 43 mV at ff_hot, where the threshold is lowest. A current-source NMOS in place of the resistor spread no less across corners.

The fix splits the gates. vdd1 feeds the bias and stage 1, so header1's gate ramps through 1.2 kohm alone; header2's gate ramps through 2 kohm with 1 pF of Miller capacitance to vdd2, so vdd2 rises later and its charging current does not add to vdd1's. vdd1 reaches 90 % 2.7 ns after pwr_n at ss_cold, and the wake bench, with the committed bias block, reads a current error at rdy of 1.26 % at ss_cold with tpre at one cycle and a dip of 17 mV at ff_hot.
