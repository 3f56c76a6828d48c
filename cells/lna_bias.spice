* Bias mirror, cascode bias and precharge
.subckt lna_bias iref vb1 vcas vbp g1 g3 vout pre on vdd1 vdd2 vss

* Reference input, wide-swing cascode
xref_resistor iref ref_gate vss rppd w=1u l=15u  $ 4 kohm, its drop at 50 uA lifts the cascode gates
xref_cascode0 ref_gate iref ref_tail0 vss sg13_lv_nmos w=20u l=0.5u ng=1 as=6.8p ad=6.8p ps=40.68u pd=40.68u  $ wide, stays saturated on the 0.2 V lift
xref_bottom0 ref_tail0 ref_gate ref_foot0 vss sg13_lv_nmos w=10u l=1u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u  $ 10 um^2 long channel, small enough to settle in a few ns
xref_switch0 ref_foot0 on vss vss sg13_lv_nmos w=5u l=0.13u ng=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u  $ opens the reference in power-down, 7 mV drop

* Turnaround legs to the PMOS mirror
xref_cascode1 mirror_gate iref ref_tail1 vss sg13_lv_nmos w=20u l=0.5u ng=1 as=6.8p ad=6.8p ps=40.68u pd=40.68u  $ copy of ref_cascode0
xref_bottom1 ref_tail1 ref_gate ref_foot1 vss sg13_lv_nmos w=10u l=1u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u  $ 2 copies of ref_bottom0, 100 uA
xref_switch1 ref_foot1 on vss vss sg13_lv_nmos w=5u l=0.13u ng=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u  $ same drop as ref_switch0
xref_cascode2 mirror_gate iref ref_tail2 vss sg13_lv_nmos w=20u l=0.5u ng=1 as=6.8p ad=6.8p ps=40.68u pd=40.68u
xref_bottom2 ref_tail2 ref_gate ref_foot2 vss sg13_lv_nmos w=10u l=1u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u
xref_switch2 ref_foot2 on vss vss sg13_lv_nmos w=5u l=0.13u ng=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u

* PMOS mirror 2:12 into the replica
xmirror_diode1 mirror_drain mirror_gate vdd1 vdd1 sg13_lv_pmos w=10u l=0.5u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u  $ 50 uA unit, L of 0.5 um keeps its gate quick to settle
xmirror_diode2 mirror_drain mirror_gate vdd1 vdd1 sg13_lv_pmos w=10u l=0.5u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u
xmirror_level mirror_drain mirror_gate vss rppd w=1u l=5.7u  $ 1.5 kohm, lowers the diodes' VSD toward the outputs'
xmirror_park mirror_gate on vdd1 vdd1 sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u  $ parks the mirror off in power-down, so every wake-up starts alike
xmirror_out1 vb1 mirror_gate vdd1 vdd1 sg13_lv_pmos w=10u l=0.5u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u  $ 12 units give 0.6 mA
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
xmirror_out12 vb1 mirror_gate vdd1 vdd1 sg13_lv_pmos w=10u l=0.5u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u

* M1 replica, 8 fingers of M1 under 6 of M2
xreplica_cascode1 vb1 vcas replica_source vss sg13_lv_nmos w=2.5u l=0.13u ng=1 as=0.85p ad=0.85p ps=5.68u pd=5.68u  $ M2's finger, a little wider than the ratio so the replica's drain meets M1's
xreplica_cascode2 vb1 vcas replica_source vss sg13_lv_nmos w=2.5u l=0.13u ng=1 as=0.85p ad=0.85p ps=5.68u pd=5.68u
xreplica_cascode3 vb1 vcas replica_source vss sg13_lv_nmos w=2.5u l=0.13u ng=1 as=0.85p ad=0.85p ps=5.68u pd=5.68u
xreplica_cascode4 vb1 vcas replica_source vss sg13_lv_nmos w=2.5u l=0.13u ng=1 as=0.85p ad=0.85p ps=5.68u pd=5.68u
xreplica_cascode5 vb1 vcas replica_source vss sg13_lv_nmos w=2.5u l=0.13u ng=1 as=0.85p ad=0.85p ps=5.68u pd=5.68u
xreplica_cascode6 vb1 vcas replica_source vss sg13_lv_nmos w=2.5u l=0.13u ng=1 as=0.85p ad=0.85p ps=5.68u pd=5.68u
xreplica1 replica_source vb1 replica_foot vss sg13_lv_nmos w=2.5u l=0.13u ng=1 as=0.85p ad=0.85p ps=5.68u pd=5.68u  $ M1's finger, 1:9 of M1 in 2.6 um^2
xreplica2 replica_source vb1 replica_foot vss sg13_lv_nmos w=2.5u l=0.13u ng=1 as=0.85p ad=0.85p ps=5.68u pd=5.68u
xreplica3 replica_source vb1 replica_foot vss sg13_lv_nmos w=2.5u l=0.13u ng=1 as=0.85p ad=0.85p ps=5.68u pd=5.68u
xreplica4 replica_source vb1 replica_foot vss sg13_lv_nmos w=2.5u l=0.13u ng=1 as=0.85p ad=0.85p ps=5.68u pd=5.68u
xreplica5 replica_source vb1 replica_foot vss sg13_lv_nmos w=2.5u l=0.13u ng=1 as=0.85p ad=0.85p ps=5.68u pd=5.68u
xreplica6 replica_source vb1 replica_foot vss sg13_lv_nmos w=2.5u l=0.13u ng=1 as=0.85p ad=0.85p ps=5.68u pd=5.68u
xreplica7 replica_source vb1 replica_foot vss sg13_lv_nmos w=2.5u l=0.13u ng=1 as=0.85p ad=0.85p ps=5.68u pd=5.68u
xreplica8 replica_source vb1 replica_foot vss sg13_lv_nmos w=2.5u l=0.13u ng=1 as=0.85p ad=0.85p ps=5.68u pd=5.68u
xreplica_degeneration replica_foot vss vss rppd w=9.6u l=0.5u  $ 21 ohm, 9 times the series R of Ls

* Cascode bias
xcas_feed vdd1 vcas vss rppd w=1u l=12.7u  $ 3.3 kohm, lets vcas ride up to vdd1 at ss
xcas_top vcas vcas cas_mid vss sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u  $ near M2's 46 uA/um, tracks its VGS
xcas_bottom cas_mid cas_mid cas_foot vss sg13_lv_nmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u  $ about 0.35 V at every corner, M1's drain margin
xcas_switch cas_foot on vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u  $ cuts the stack's leakage in power-down

* Stage-2 load bias
xload_bottom vbp ref_gate load_foot vss sg13_lv_nmos w=10u l=1u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u  $ 50 uA, no cascode because vbp is 0.29 V at ss_cold
xload_switch load_foot on vss vss sg13_lv_nmos w=5u l=0.13u ng=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u  $ same drop as ref_switch0
xload_diode vbp vbp vdd2 vdd2 sg13_lv_pmos w=1.79u l=0.13u ng=1 as=0.6086p ad=0.6086p ps=4.26u pd=4.26u  $ M4's density, 1:56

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
