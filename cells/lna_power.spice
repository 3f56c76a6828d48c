* Supply headers and their drivers
.subckt lna_power pwr_n on vdda vdd1 vdd2 vss

* Bias enable on vdda
xon_n on pwr_n vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u  $ drops on at once in power-down
xon_p on pwr_n vdda vdda sg13_lv_pmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u  $ long, spreads the charge of the bias switch gates over 0.5 ns so that vdda barely dips

* Header gate drivers on vdda: each gate falls through a resistor and rises through a PMOS
* vdd1 feeds the bias and stage 1, so it comes up first; vdd2 follows more slowly so that the two charging currents do not add.
xdrive1_n start pwr_n vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u  $ small load on the sequencer output
xdrive1_p start pwr_n vdda vdda sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xdrive2_n drive_a start vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xdrive2_p drive_a start vdda vdda sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xdrive3_n drive_b drive_a vss vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u  $ taper of 2 toward the 28 um of pull-ups
xdrive3_p drive_b drive_a vdda vdda sg13_lv_pmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xramp1_switch ramp1 drive_b vss vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u  $ one switch a gate, so that the two ramps do not load each other
xramp1 header_gate1 ramp1 vss rppd w=1u l=4.6u  $ 1.2 kohm; vdd1 rises over about 1.3 ns at ss_cold and vdda dips 17 mV at ff_hot
xramp2_switch ramp2 drive_b vss vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xramp2 header_gate2 ramp2 vss rppd w=1u l=7.6u  $ 2 kohm, with the Miller capacitor sets vdd2's slower rise
xmiller2 header_gate2 vdd2 cap_cmim w=26u l=26u  $ 1.0 pF, holds vdd2's slope to the ramp current over 1 pF at every corner
xdrive4_p1 header_gate1 drive_b vdda vdda sg13_lv_pmos w=16u l=0.13u ng=2 as=5.44p ad=3.04p ps=33.36u pd=16.76u  $ turns header1 off within 1 ns
xdrive4_p2 header_gate2 drive_b vdda vdda sg13_lv_pmos w=12u l=0.13u ng=2 as=4.08p ad=2.28p ps=25.36u pd=12.76u  $ also drives the Miller capacitor, turns header2 off within 1.5 ns

* Headers
xheader1 vdd1 header_gate1 vdda vdda sg13_lv_pmos w=700u l=0.13u ng=70 as=136p ad=133p ps=747.2u pd=726.6u  $ 25 mV at 6.2 mA, ss_hot 1.08 V
xheader2 vdd2 header_gate2 vdda vdda sg13_lv_pmos w=340u l=0.13u ng=34 as=67.6p ad=64.6p ps=373.5u pd=352.9u  $ 25 mV at 2.9 mA, ss_hot 1.08 V

* Decoupling
xcap_vdd1 vdd1 vss cap_cmim w=50u l=50u  $ 3.8 pF
xcap_vdd2 vdd2 vss cap_cmim w=50u l=50u  $ 3.8 pF
.ends lna_power
