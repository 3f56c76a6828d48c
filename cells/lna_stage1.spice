* Stage 1 cascode
.subckt lna_stage1 gin g1 s1 d2 vb1 vcas vss

* series gate capacitor and gate bias
xcs2 gin g1 cap_cmim w=57.7u l=57.7u    $ 5 pF, fitted series element and DC block
xrb1 vb1 g1 vss rppd w=0.5u l=3.6u      $ 2 kohm, so that g1 settles within 2 % by 100 ns after a one-cycle precharge

* ladder capacitance beside Cgs1
xcex g1 s1 cap_cmim w=7.65u l=7.65u     $ 89 fF, makes up the fitted series capacitance with M1 at its noise-optimal width

* cascode
xm1 d1 g1 s1 vss sg13_lv_nmos w=180u l=0.13u ng=72 as=27.75p ad=27p ps=207.2u pd=201.6u  $ Ropt of 33 ohm at 7.75 GHz, 5.5 mA at 31 uA/um
xm2 d2 vcas d1 vss sg13_lv_nmos w=120u l=0.13u ng=48 as=18.75p ad=18p ps=140u pd=134.4u  $ wide enough that M1 stays saturated at 1.05 V and ss with vcas at vdd1

* RF ground for the cascode gate
xcvcas vcas vss cap_cmim w=36.5u l=36.5u  $ 2 pF, 10 ohm at 8 GHz
.ends lna_stage1
