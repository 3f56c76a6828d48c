# Signal path: negative output resistance at 8.4 GHz

The first fit with a 1.74 kohm Rfb reached every AC target but had mu of 0.84 at 8.4 GHz, with |S22| of 1.12 into 50 ohm. Through Cc, g3 sees the L3 tank, which is inductive below its resonance, and M3's Cgd turns that into a negative conductance at vout. With the detector load the response was smooth, so only the two-port check showed the fault.

A lower Rfb damps the tank as seen at g3. Rfb is now 0.81 kohm (rppd 2 µm by 6 µm), and the refit raised L3 from 1.45 to 1.86 nH to win back the 1 dB of gain. mu stays at 1.12 or more from 0.1 to 20 GHz at tt, ss_hot, ss_cold and ff_hot and at the four crossings. Note that Rfb now sets the gain and the stability, not only the DC point, so any change to it needs the `sp` bench.
