* Bias mirror, cascode bias and precharge
.subckt lna_bias iref vb1 vcas vbp g1 g3 vout pre on vdd1 vdd2 vss

* Reference input, cascode mirror
xref_resistor iref ref_gate vss rppd w=1u l=8u  $ about 2 kohm, lifts the cascode gate so that both devices stay saturated from ss_hot to ff_hot
xref_cascode ref_gate iref ref_tail vss sg13_lv_nmos w=20u l=0.5u ng=1 as=6.8p ad=6.8p ps=40.68u pd=40.68u  $ weak inversion, small saturation voltage
xref_bottom0 ref_tail ref_gate ref_foot0 vss sg13_lv_nmos w=6u l=2u ng=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u  $ strong inversion at 50 uA, so VGS leaves room for the cascode at ff_hot
xref_switch0 ref_foot0 on vss vss sg13_lv_nmos w=5u l=0.13u ng=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u  $ opens the reference in power-down

* Turnaround legs to the PMOS mirror, 100 uA
* No cascode here: at ss_hot the PMOS gate sits too low for one, and the 2 um length keeps the output conductance small.
xref_bottom1 mirror_gate ref_gate ref_foot1 vss sg13_lv_nmos w=6u l=2u ng=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u  $ copy of ref_bottom0
xref_switch1 ref_foot1 on vss vss sg13_lv_nmos w=5u l=0.13u ng=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u
xref_bottom2 mirror_gate ref_gate ref_foot2 vss sg13_lv_nmos w=6u l=2u ng=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u
xref_switch2 ref_foot2 on vss vss sg13_lv_nmos w=5u l=0.13u ng=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u

* PMOS mirror into the replica, 2 to 11.5 units
xmirror_diode1 mirror_drain mirror_gate vdd1 vdd1 sg13_lv_pmos w=10u l=0.5u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u  $ 50 uA unit, L of 0.5 um keeps its gate quick to settle
xmirror_diode2 mirror_drain mirror_gate vdd1 vdd1 sg13_lv_pmos w=10u l=0.5u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u
xmirror_level mirror_drain mirror_gate vss rppd w=1u l=1.9u  $ 0.5 kohm, brings the diodes' VSD toward the outputs' and centres M1 at 5.5 mA
xmirror_park mirror_gate on vdd1 vdd1 sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u  $ parks the mirror off in power-down, so every wake-up starts alike
xmirror_out1 vb1 mirror_gate vdd1 vdd1 sg13_lv_pmos w=10u l=0.5u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u  $ 11.5 units give 0.575 mA
xmirror_out2 vb1 mirror_gate vdd1 vdd1 sg13_lv_pmos w=10u l=0.5u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u
xmirror_out3 vb1 mirror_gate vdd1 vdd1 sg13_lv_pmos w=10u l=0.5u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u
xmirror_out4 vb1 mirror_gate vdd1 vdd1 sg13_lv_pmos w=10u l=0.5u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u
xmirror_out5 vb1 mirror_gate vdd1 vdd1 sg13_lv_pmos w=10u l=0.5u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u
xmirror_out6 vb1 mirror_gate vdd1 vdd1 sg13_lv_pmos w=10u l=0.5u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u
xmirror_out7 vb1 mirror_gate vdd1 vdd1 sg13_lv_pmos w=10u l=0.5u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u
xmirror_out8 vb1 mirror_gate vdd1 vdd1 sg13_lv_pmos w=10u l=0.5u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u
xmirror_out9 vb1 mirror_gate vdd1 vdd1 sg13_lv_pmos w=10u l=0.5u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u
xmirror_out10 vb1 mirror_gate vdd1 vdd1 sg13_lv_pmos w=10u l=0.5u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u
xmirror_out11 vb1 mirror_gate vdd1 vdd1 sg13_lv_pmos w=10u l=0.5u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u
xmirror_out12 vb1 mirror_gate vdd1 vdd1 sg13_lv_pmos w=5u l=0.5u ng=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u  $ half unit

* M1 replica, 12 fingers of M1 under 9 of M2
xreplica_cascode1 vb1 vcas replica_source vss sg13_lv_nmos w=2.5u l=0.13u ng=1 as=0.375p ad=0.375p ps=2.8u pd=2.8u  $ M2's finger at M2's density, so the replica's drain sits at M1's
xreplica_cascode2 vb1 vcas replica_source vss sg13_lv_nmos w=2.5u l=0.13u ng=1 as=0.375p ad=0.375p ps=2.8u pd=2.8u
xreplica_cascode3 vb1 vcas replica_source vss sg13_lv_nmos w=2.5u l=0.13u ng=1 as=0.375p ad=0.375p ps=2.8u pd=2.8u
xreplica_cascode4 vb1 vcas replica_source vss sg13_lv_nmos w=2.5u l=0.13u ng=1 as=0.375p ad=0.375p ps=2.8u pd=2.8u
xreplica_cascode5 vb1 vcas replica_source vss sg13_lv_nmos w=2.5u l=0.13u ng=1 as=0.375p ad=0.375p ps=2.8u pd=2.8u
xreplica_cascode6 vb1 vcas replica_source vss sg13_lv_nmos w=2.5u l=0.13u ng=1 as=0.375p ad=0.375p ps=2.8u pd=2.8u
xreplica_cascode7 vb1 vcas replica_source vss sg13_lv_nmos w=2.5u l=0.13u ng=1 as=0.375p ad=0.375p ps=2.8u pd=2.8u
xreplica_cascode8 vb1 vcas replica_source vss sg13_lv_nmos w=2.5u l=0.13u ng=1 as=0.375p ad=0.375p ps=2.8u pd=2.8u
xreplica_cascode9 vb1 vcas replica_source vss sg13_lv_nmos w=2.5u l=0.13u ng=1 as=0.375p ad=0.375p ps=2.8u pd=2.8u
xreplica1 replica_source vb1 replica_foot vss sg13_lv_nmos w=2.5u l=0.13u ng=1 as=0.375p ad=0.375p ps=2.8u pd=2.8u  $ M1's finger, 1:9 of M1 in 30 um
xreplica2 replica_source vb1 replica_foot vss sg13_lv_nmos w=2.5u l=0.13u ng=1 as=0.375p ad=0.375p ps=2.8u pd=2.8u
xreplica3 replica_source vb1 replica_foot vss sg13_lv_nmos w=2.5u l=0.13u ng=1 as=0.375p ad=0.375p ps=2.8u pd=2.8u
xreplica4 replica_source vb1 replica_foot vss sg13_lv_nmos w=2.5u l=0.13u ng=1 as=0.375p ad=0.375p ps=2.8u pd=2.8u
xreplica5 replica_source vb1 replica_foot vss sg13_lv_nmos w=2.5u l=0.13u ng=1 as=0.375p ad=0.375p ps=2.8u pd=2.8u
xreplica6 replica_source vb1 replica_foot vss sg13_lv_nmos w=2.5u l=0.13u ng=1 as=0.375p ad=0.375p ps=2.8u pd=2.8u
xreplica7 replica_source vb1 replica_foot vss sg13_lv_nmos w=2.5u l=0.13u ng=1 as=0.375p ad=0.375p ps=2.8u pd=2.8u
xreplica8 replica_source vb1 replica_foot vss sg13_lv_nmos w=2.5u l=0.13u ng=1 as=0.375p ad=0.375p ps=2.8u pd=2.8u
xreplica9 replica_source vb1 replica_foot vss sg13_lv_nmos w=2.5u l=0.13u ng=1 as=0.375p ad=0.375p ps=2.8u pd=2.8u
xreplica10 replica_source vb1 replica_foot vss sg13_lv_nmos w=2.5u l=0.13u ng=1 as=0.375p ad=0.375p ps=2.8u pd=2.8u
xreplica11 replica_source vb1 replica_foot vss sg13_lv_nmos w=2.5u l=0.13u ng=1 as=0.375p ad=0.375p ps=2.8u pd=2.8u
xreplica12 replica_source vb1 replica_foot vss sg13_lv_nmos w=2.5u l=0.13u ng=1 as=0.375p ad=0.375p ps=2.8u pd=2.8u
xreplica_degeneration replica_foot vss vss rppd w=14u l=0.5u  $ 14 ohm, 9 times the series R of Ls

* Cascode bias from a 100 uA branch
* vcas is one M2-density VGS above a short-channel diode pair, so M1's drain stays about 0.1 V above its
* saturation voltage at ss while the replica cascode still saturates at ff_hot, where vb1 is lowest.
xcas_source1 vcas mirror_gate vdd1 vdd1 sg13_lv_pmos w=10u l=0.5u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u  $ two mirror units
xcas_source2 vcas mirror_gate vdd1 vdd1 sg13_lv_pmos w=10u l=0.5u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u
xcas_top vcas vcas cas_mid vss sg13_lv_nmos w=7u l=0.13u ng=1 as=2.38p ad=2.38p ps=14.68u pd=14.68u  $ 5 to 15 uA/um, a little under M2's density so vcas sits low enough at ff_hot
xcas_bottom1 cas_mid cas_mid cas_foot vss sg13_lv_nmos w=5u l=0.13u ng=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u  $ short channel, tracks VT over the corners
xcas_bottom2 cas_mid cas_mid cas_foot vss sg13_lv_nmos w=5u l=0.13u ng=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u
xcas_bottom3 cas_mid cas_mid cas_foot vss sg13_lv_nmos w=5u l=0.13u ng=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u
xcas_bottom4 cas_mid cas_mid cas_foot vss sg13_lv_nmos w=5u l=0.13u ng=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u
xcas_bottom5 cas_mid cas_mid cas_foot vss sg13_lv_nmos w=5u l=0.13u ng=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u
xcas_bottom6 cas_mid cas_mid cas_foot vss sg13_lv_nmos w=5u l=0.13u ng=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u
xcas_switch cas_foot on vss vss sg13_lv_nmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u  $ cuts the branch in power-down

* Stage-2 load bias from its own 50 uA branch
xload_source load_gate mirror_gate vdd1 vdd1 sg13_lv_pmos w=10u l=0.5u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u  $ one mirror unit
xload_reference load_gate load_gate vss vss sg13_lv_nmos w=20u l=1u ng=1 as=6.8p ad=6.8p ps=40.68u pd=40.68u  $ weak inversion, so the copy below saturates with vbp at 0.27 V
xload_bottom vbp load_gate load_foot vss sg13_lv_nmos w=20u l=1u ng=1 as=6.8p ad=6.8p ps=40.68u pd=40.68u
xload_switch load_foot on vss vss sg13_lv_nmos w=5u l=0.13u ng=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u
xload_diode vbp vbp vdd2 vdd2 sg13_lv_pmos w=1.34u l=0.13u ng=1 as=0.4556p ad=0.4556p ps=3.36u pd=3.36u  $ M4's density, 1:56
xload_park vbp on vdd2 vdd2 sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u  $ holds M4 off in power-down; a floating vbp stalls the RF model's transient at -40 C

* Decoupling
xcap_vb1 vb1 vss cap_cmim w=26u l=26u  $ 1.0 pF, RF ground behind Rb1
xcap_vcas vcas vss cap_cmim w=18u l=18u  $ 0.5 pF beside stage 1's own
xcap_vbp vbp vdd2 cap_cmim w=18u l=18u  $ 0.5 pF to M4's source

* Precharge bypass
xpre_invert_n pre_n pre vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xpre_invert_p pre_n pre vdd1 vdd1 sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xbypass_rb1_n g1 pre vb1 vss sg13_lv_nmos w=10u l=0.13u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u  $ shorts Rb1 while pre is high
xbypass_rb1_p g1 pre_n vb1 vb1 sg13_lv_pmos w=40u l=0.13u ng=4 as=10.6p ad=7.6p ps=62.12u pd=41.52u  $ well on vb1, so it still conducts at 0.74 V and ss_cold
xbypass_cas vcas pre_n vdd1 vdd1 sg13_lv_pmos w=10u l=0.13u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u  $ shorts the vcas feed while pre is high
xbypass_rfb_n vout pre g3 vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u  $ shorts Rfb while pre is high
xbypass_rfb_p vout pre_n g3 vdd1 sg13_lv_pmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
.ends lna_bias
