# Bias: M1 short of headroom at ss, and a vcas that followed the supply

In the first cut vcas came from a diode stack fed through 3.3 kohm from vdd1. At ss_cold the stack carried only 4.2 uA, so vcas sat 14 mV under vdd1 instead of tracking M2, and M1 kept only 55 to 60 mV above its saturation voltage at ss_hot and ss_cold. At ff_hot the same vcas of 1.19 V pushed the replica cascode 176 mV into triode, because vb1 is lowest there. The reference cascodes were 14 mV and 73 mV short of saturation at ss_hot and ff_hot (the `op` bench, schematic).

The available room is small: at 1.08 V, M1's drain must sit within about 20 mV of a window set by M1's saturation voltage at ss and by vb1 minus the replica cascode's saturation voltage at ff_hot. The fix has four parts.

- M2 grew from 48 to 81 fingers, which lowers its VGS by about 50 mV at ss, and M1 grew to 108 fingers, which lowers its saturation voltage.
- vcas now comes from two PMOS mirror units (100 uA) into one M2-density diode on six short-channel diodes. The stack tracks VT, so vcas falls from 1.05 V at ss_cold to 0.89 V at ff_hot, and the branch carries 16 to 106 uA (the `op` bench in the last signoff run).
- The reference input keeps its resistor-biased cascode, with 6 um by 2 um bottom devices in strong inversion, so both devices fit under the bottom's VGS at ff_hot. The turnaround legs lost their cascodes. At ss_hot the PMOS gate sits only 0.43 V above ground, and no bottom device both fits the input cascode at ff_hot and leaves room for an output cascode there. Their 2 um length keeps the current error small.
- The stage-2 load bias has its own 50 uA branch with a weak-inversion mirror, so its sink saturates with vbp at 0.27 V.

The `op` bench prints every margin, and the own row `m1_headroom` holds M1 at 100 mV or more at every corner.
