* Stage 2 common source
.subckt lna_stage2 d2 g3 fb vout vbp vdd2 vss

* coupling from the stage-1 tank
xcc d2 g3 cap_cmim w=30.9u l=30.9u      $ 1.45 pF, fitted with L3 and Rfb

* common source with PMOS load, one finger an instance (no m=)
* M3: 32 fingers, 2.8 mA at 35 uA/um, vout settles at VGS3 near 0.65 V
* M4: 30 fingers of PMOS at 37 uA/um, keeps 117 mV above saturation at ss_hot with less drain capacitance on vout.
* M4 runs on the low-frequency calibration: its gate is at RF ground, and its RF model stalls the
* start-up transient near zero supply.
xm3_1 vout g3 vss vss sg13_lv_nmos w=2.5u l=0.13u ng=1 rfmode=1 pre_layout=0 as=0.375p ad=0.375p ps=2.8u pd=2.8u
xm3_2 vout g3 vss vss sg13_lv_nmos w=2.5u l=0.13u ng=1 rfmode=1 pre_layout=0 as=0.375p ad=0.375p ps=2.8u pd=2.8u
xm3_3 vout g3 vss vss sg13_lv_nmos w=2.5u l=0.13u ng=1 rfmode=1 pre_layout=0 as=0.375p ad=0.375p ps=2.8u pd=2.8u
xm3_4 vout g3 vss vss sg13_lv_nmos w=2.5u l=0.13u ng=1 rfmode=1 pre_layout=0 as=0.375p ad=0.375p ps=2.8u pd=2.8u
xm3_5 vout g3 vss vss sg13_lv_nmos w=2.5u l=0.13u ng=1 rfmode=1 pre_layout=0 as=0.375p ad=0.375p ps=2.8u pd=2.8u
xm3_6 vout g3 vss vss sg13_lv_nmos w=2.5u l=0.13u ng=1 rfmode=1 pre_layout=0 as=0.375p ad=0.375p ps=2.8u pd=2.8u
xm3_7 vout g3 vss vss sg13_lv_nmos w=2.5u l=0.13u ng=1 rfmode=1 pre_layout=0 as=0.375p ad=0.375p ps=2.8u pd=2.8u
xm3_8 vout g3 vss vss sg13_lv_nmos w=2.5u l=0.13u ng=1 rfmode=1 pre_layout=0 as=0.375p ad=0.375p ps=2.8u pd=2.8u
xm3_9 vout g3 vss vss sg13_lv_nmos w=2.5u l=0.13u ng=1 rfmode=1 pre_layout=0 as=0.375p ad=0.375p ps=2.8u pd=2.8u
xm3_10 vout g3 vss vss sg13_lv_nmos w=2.5u l=0.13u ng=1 rfmode=1 pre_layout=0 as=0.375p ad=0.375p ps=2.8u pd=2.8u
xm3_11 vout g3 vss vss sg13_lv_nmos w=2.5u l=0.13u ng=1 rfmode=1 pre_layout=0 as=0.375p ad=0.375p ps=2.8u pd=2.8u
xm3_12 vout g3 vss vss sg13_lv_nmos w=2.5u l=0.13u ng=1 rfmode=1 pre_layout=0 as=0.375p ad=0.375p ps=2.8u pd=2.8u
xm3_13 vout g3 vss vss sg13_lv_nmos w=2.5u l=0.13u ng=1 rfmode=1 pre_layout=0 as=0.375p ad=0.375p ps=2.8u pd=2.8u
xm3_14 vout g3 vss vss sg13_lv_nmos w=2.5u l=0.13u ng=1 rfmode=1 pre_layout=0 as=0.375p ad=0.375p ps=2.8u pd=2.8u
xm3_15 vout g3 vss vss sg13_lv_nmos w=2.5u l=0.13u ng=1 rfmode=1 pre_layout=0 as=0.375p ad=0.375p ps=2.8u pd=2.8u
xm3_16 vout g3 vss vss sg13_lv_nmos w=2.5u l=0.13u ng=1 rfmode=1 pre_layout=0 as=0.375p ad=0.375p ps=2.8u pd=2.8u
xm3_17 vout g3 vss vss sg13_lv_nmos w=2.5u l=0.13u ng=1 rfmode=1 pre_layout=0 as=0.375p ad=0.375p ps=2.8u pd=2.8u
xm3_18 vout g3 vss vss sg13_lv_nmos w=2.5u l=0.13u ng=1 rfmode=1 pre_layout=0 as=0.375p ad=0.375p ps=2.8u pd=2.8u
xm3_19 vout g3 vss vss sg13_lv_nmos w=2.5u l=0.13u ng=1 rfmode=1 pre_layout=0 as=0.375p ad=0.375p ps=2.8u pd=2.8u
xm3_20 vout g3 vss vss sg13_lv_nmos w=2.5u l=0.13u ng=1 rfmode=1 pre_layout=0 as=0.375p ad=0.375p ps=2.8u pd=2.8u
xm3_21 vout g3 vss vss sg13_lv_nmos w=2.5u l=0.13u ng=1 rfmode=1 pre_layout=0 as=0.375p ad=0.375p ps=2.8u pd=2.8u
xm3_22 vout g3 vss vss sg13_lv_nmos w=2.5u l=0.13u ng=1 rfmode=1 pre_layout=0 as=0.375p ad=0.375p ps=2.8u pd=2.8u
xm3_23 vout g3 vss vss sg13_lv_nmos w=2.5u l=0.13u ng=1 rfmode=1 pre_layout=0 as=0.375p ad=0.375p ps=2.8u pd=2.8u
xm3_24 vout g3 vss vss sg13_lv_nmos w=2.5u l=0.13u ng=1 rfmode=1 pre_layout=0 as=0.375p ad=0.375p ps=2.8u pd=2.8u
xm3_25 vout g3 vss vss sg13_lv_nmos w=2.5u l=0.13u ng=1 rfmode=1 pre_layout=0 as=0.375p ad=0.375p ps=2.8u pd=2.8u
xm3_26 vout g3 vss vss sg13_lv_nmos w=2.5u l=0.13u ng=1 rfmode=1 pre_layout=0 as=0.375p ad=0.375p ps=2.8u pd=2.8u
xm3_27 vout g3 vss vss sg13_lv_nmos w=2.5u l=0.13u ng=1 rfmode=1 pre_layout=0 as=0.375p ad=0.375p ps=2.8u pd=2.8u
xm3_28 vout g3 vss vss sg13_lv_nmos w=2.5u l=0.13u ng=1 rfmode=1 pre_layout=0 as=0.375p ad=0.375p ps=2.8u pd=2.8u
xm3_29 vout g3 vss vss sg13_lv_nmos w=2.5u l=0.13u ng=1 rfmode=1 pre_layout=0 as=0.375p ad=0.375p ps=2.8u pd=2.8u
xm3_30 vout g3 vss vss sg13_lv_nmos w=2.5u l=0.13u ng=1 rfmode=1 pre_layout=0 as=0.375p ad=0.375p ps=2.8u pd=2.8u
xm3_31 vout g3 vss vss sg13_lv_nmos w=2.5u l=0.13u ng=1 rfmode=1 pre_layout=0 as=0.375p ad=0.375p ps=2.8u pd=2.8u
xm3_32 vout g3 vss vss sg13_lv_nmos w=2.5u l=0.13u ng=1 rfmode=1 pre_layout=0 as=0.375p ad=0.375p ps=2.8u pd=2.8u
xm4_1 vout vbp vdd2 vdd2 sg13_lv_pmos w=2.5u l=0.13u ng=1 rfmode=0 pre_layout=0 as=0.375p ad=0.375p ps=2.8u pd=2.8u
xm4_2 vout vbp vdd2 vdd2 sg13_lv_pmos w=2.5u l=0.13u ng=1 rfmode=0 pre_layout=0 as=0.375p ad=0.375p ps=2.8u pd=2.8u
xm4_3 vout vbp vdd2 vdd2 sg13_lv_pmos w=2.5u l=0.13u ng=1 rfmode=0 pre_layout=0 as=0.375p ad=0.375p ps=2.8u pd=2.8u
xm4_4 vout vbp vdd2 vdd2 sg13_lv_pmos w=2.5u l=0.13u ng=1 rfmode=0 pre_layout=0 as=0.375p ad=0.375p ps=2.8u pd=2.8u
xm4_5 vout vbp vdd2 vdd2 sg13_lv_pmos w=2.5u l=0.13u ng=1 rfmode=0 pre_layout=0 as=0.375p ad=0.375p ps=2.8u pd=2.8u
xm4_6 vout vbp vdd2 vdd2 sg13_lv_pmos w=2.5u l=0.13u ng=1 rfmode=0 pre_layout=0 as=0.375p ad=0.375p ps=2.8u pd=2.8u
xm4_7 vout vbp vdd2 vdd2 sg13_lv_pmos w=2.5u l=0.13u ng=1 rfmode=0 pre_layout=0 as=0.375p ad=0.375p ps=2.8u pd=2.8u
xm4_8 vout vbp vdd2 vdd2 sg13_lv_pmos w=2.5u l=0.13u ng=1 rfmode=0 pre_layout=0 as=0.375p ad=0.375p ps=2.8u pd=2.8u
xm4_9 vout vbp vdd2 vdd2 sg13_lv_pmos w=2.5u l=0.13u ng=1 rfmode=0 pre_layout=0 as=0.375p ad=0.375p ps=2.8u pd=2.8u
xm4_10 vout vbp vdd2 vdd2 sg13_lv_pmos w=2.5u l=0.13u ng=1 rfmode=0 pre_layout=0 as=0.375p ad=0.375p ps=2.8u pd=2.8u
xm4_11 vout vbp vdd2 vdd2 sg13_lv_pmos w=2.5u l=0.13u ng=1 rfmode=0 pre_layout=0 as=0.375p ad=0.375p ps=2.8u pd=2.8u
xm4_12 vout vbp vdd2 vdd2 sg13_lv_pmos w=2.5u l=0.13u ng=1 rfmode=0 pre_layout=0 as=0.375p ad=0.375p ps=2.8u pd=2.8u
xm4_13 vout vbp vdd2 vdd2 sg13_lv_pmos w=2.5u l=0.13u ng=1 rfmode=0 pre_layout=0 as=0.375p ad=0.375p ps=2.8u pd=2.8u
xm4_14 vout vbp vdd2 vdd2 sg13_lv_pmos w=2.5u l=0.13u ng=1 rfmode=0 pre_layout=0 as=0.375p ad=0.375p ps=2.8u pd=2.8u
xm4_15 vout vbp vdd2 vdd2 sg13_lv_pmos w=2.5u l=0.13u ng=1 rfmode=0 pre_layout=0 as=0.375p ad=0.375p ps=2.8u pd=2.8u
xm4_16 vout vbp vdd2 vdd2 sg13_lv_pmos w=2.5u l=0.13u ng=1 rfmode=0 pre_layout=0 as=0.375p ad=0.375p ps=2.8u pd=2.8u
xm4_17 vout vbp vdd2 vdd2 sg13_lv_pmos w=2.5u l=0.13u ng=1 rfmode=0 pre_layout=0 as=0.375p ad=0.375p ps=2.8u pd=2.8u
xm4_18 vout vbp vdd2 vdd2 sg13_lv_pmos w=2.5u l=0.13u ng=1 rfmode=0 pre_layout=0 as=0.375p ad=0.375p ps=2.8u pd=2.8u
xm4_19 vout vbp vdd2 vdd2 sg13_lv_pmos w=2.5u l=0.13u ng=1 rfmode=0 pre_layout=0 as=0.375p ad=0.375p ps=2.8u pd=2.8u
xm4_20 vout vbp vdd2 vdd2 sg13_lv_pmos w=2.5u l=0.13u ng=1 rfmode=0 pre_layout=0 as=0.375p ad=0.375p ps=2.8u pd=2.8u
xm4_21 vout vbp vdd2 vdd2 sg13_lv_pmos w=2.5u l=0.13u ng=1 rfmode=0 pre_layout=0 as=0.375p ad=0.375p ps=2.8u pd=2.8u
xm4_22 vout vbp vdd2 vdd2 sg13_lv_pmos w=2.5u l=0.13u ng=1 rfmode=0 pre_layout=0 as=0.375p ad=0.375p ps=2.8u pd=2.8u
xm4_23 vout vbp vdd2 vdd2 sg13_lv_pmos w=2.5u l=0.13u ng=1 rfmode=0 pre_layout=0 as=0.375p ad=0.375p ps=2.8u pd=2.8u
xm4_24 vout vbp vdd2 vdd2 sg13_lv_pmos w=2.5u l=0.13u ng=1 rfmode=0 pre_layout=0 as=0.375p ad=0.375p ps=2.8u pd=2.8u
xm4_25 vout vbp vdd2 vdd2 sg13_lv_pmos w=2.5u l=0.13u ng=1 rfmode=0 pre_layout=0 as=0.375p ad=0.375p ps=2.8u pd=2.8u
xm4_26 vout vbp vdd2 vdd2 sg13_lv_pmos w=2.5u l=0.13u ng=1 rfmode=0 pre_layout=0 as=0.375p ad=0.375p ps=2.8u pd=2.8u
xm4_27 vout vbp vdd2 vdd2 sg13_lv_pmos w=2.5u l=0.13u ng=1 rfmode=0 pre_layout=0 as=0.375p ad=0.375p ps=2.8u pd=2.8u
xm4_28 vout vbp vdd2 vdd2 sg13_lv_pmos w=2.5u l=0.13u ng=1 rfmode=0 pre_layout=0 as=0.375p ad=0.375p ps=2.8u pd=2.8u
xm4_29 vout vbp vdd2 vdd2 sg13_lv_pmos w=2.5u l=0.13u ng=1 rfmode=0 pre_layout=0 as=0.375p ad=0.375p ps=2.8u pd=2.8u
xm4_30 vout vbp vdd2 vdd2 sg13_lv_pmos w=2.5u l=0.13u ng=1 rfmode=0 pre_layout=0 as=0.375p ad=0.375p ps=2.8u pd=2.8u

* DC bias loop, closed at the parent by joining fb to g3, so that a bench can open it
xrfb vout fb vss rppd w=2u l=17.4u        $ about 2.3 kohm, high enough to spare the tank, low enough to hold mu above 1
.ends lna_stage2
