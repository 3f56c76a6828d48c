# Sizing: Cs2 cannot put M1 at its noise-optimal width

With the kit's noise parameters the chapter's condition for a series gate capacitor fails. At 5.5 mA the noise-optimal M1 of equation 31 is 131 µm (42 µA/µm), where the tables give A = 0.264, so A·g3 = 0.406 against b/g2 = 0.766 for the 0.2 dB ladder over 6 to 10 GHz. The condition needs A of 0.498 or more. The cause is the device itself: the sg13_lv model's Re(Zopt) is only about a quarter of 1/(ωCgg) at 8 GHz, so the noise-optimal Cgs1 (167 fF) is smaller than the ladder's series capacitor (315 fF) and Cs2 would have to be negative.

`make size` therefore reports the `cex` branch and fits both choices. With Cex at the noise-optimal width the fit holds Cex at its 75 fF floor and reaches 1.84 dB. Cs2 alone with a 199 µm M1 reaches 1.71 dB, because at a fixed 5.5 mA the wider device has the higher gm/ID and the bond wire lowers the series capacitance that the network needs to about 230 fF. Both noise figures come from the network model with M1 from the tables and leave out the later stages, so the choice between them is settled on the ngspice noise bench.
