# Power: the driver chain's own edges dipped vdda by 15 mV at ff_hot

With the header gates ramped, a 15 mV dip was left at ff_hot, 30 ps after pwr_n fell and before any header conducted. The first inverter charged `on` (the bias switch gates, about 40 fF) and the gates of the chain's next stage within 70 ps, so 0.76 mA rose through the wire into the macro's 1 pF or so of vdda.

The fix gives `on` its own inverter with a 0.5 um long PMOS, which spreads that charge over 0.5 ns, and scales the chain down to the gates that it drives now (16 um and 12 um pull-ups in place of 54 um). The dip at the chain's edge fell to 7 mV, and the larger dip that remains at ff_hot comes from the header ramp.
