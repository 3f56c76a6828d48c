# Signal path: 18.4 dB at ss_hot once the loads were in

With the devices on the RF model and the estimated plate and route loads in place, the first cut gave 18.42 dB at ss_hot, least at 9.5 GHz. Stage 2 fell from 6.3 dB at 6.5 GHz to 3.7 dB at 9.5 GHz, because it is limited by gm3 over the roughly 220 fF on vout. The 0.81 kohm Rfb, reduced by stage 2's own gain, also loaded the stage-1 tank through Cc, and widening M2 for headroom cost about 1 dB more through its drain capacitance on d2.

The fix has three parts. L3, Cc and Rfb were re-fitted together at ss_hot with mu held near 1.15 (L3 1.35 nH, Cc 1.45 pF, Rfb about 2.3 kohm). M4 shrank from 40 to 30 fingers to take drain capacitance off vout. M1 moved to 108 fingers without Cex, with the input network re-fitted. The schematic reached 21.2 dB and 3.64 dB at ss_hot with the estimated loads, and the extracted core 19.3 dB and 3.79 dB. Widening M3 or M4 for more current lowered the gain, because the larger M3 loads d2 through Cc.
