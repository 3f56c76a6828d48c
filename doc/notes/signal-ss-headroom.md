# Signal path: M1 and M4 left saturation at 1.08 V

The first fitted signal path had a 53 µm M4, a 70 µm M2 and vcas 70 mV below vdd1. At ss_hot and ss_cold (1.05 V after the headers) M4 could carry its 2.8 mA only with vbp near 50 mV, a VSG of 1 V with the device 20 to 30 mV into triode, so a diode-connected PMOS copy could not have set its current. M1 sat 80 to 95 mV below its saturation voltage, because M2 at 79 µA/µm needed a large VGS2 out of a vcas of 0.98 V. Gain at 8 GHz (20.5 to 21.6 dB) and S11 (−11.5 to −12.2 dB) held, which hid the fault in the AC figures.

The fix widens M4 to 100 µm (28 µA/µm at tt), so it stays saturated with 0.37 V across it at ss_cold, and widens M2 to 120 µm. vcas now sits at vdd1. At ss_hot and ss_cold M1 keeps 50 to 65 mV and M4 68 mV above their saturation voltages. With vcas below 1.0 V at ss, M1 leaves saturation again, and at 0.90 V the ss_cold gain falls by 1.6 dB and S11 rises to −10.9 dB.
