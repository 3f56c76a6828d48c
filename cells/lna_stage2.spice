* Stage 2 common source
.subckt lna_stage2 d2 g3 fb vout vbp vdd2 vss

* coupling from the stage-1 tank
xcc d2 g3 cap_cmim w=28.8u l=28.8u      $ 1.25 pF, fitted with L3 and Rfb

* common source with PMOS load
xm3 vout g3 vss vss sg13_lv_nmos w=80u l=0.13u ng=32 as=12.75p ad=12p ps=95.2u pd=89.6u  $ 2.8 mA at 35 uA/um, vout settles at VGS3 near 0.65 V
xm4 vout vbp vdd2 vdd2 sg13_lv_pmos w=100u l=0.13u ng=40 as=15.75p ad=15p ps=117.6u pd=112u  $ 28 uA/um keeps it saturated at 1.05 V and ss

* DC bias loop, closed at the parent by joining fb to g3, so that a bench can open it
xrfb vout fb vss rppd w=2u l=6u         $ 0.81 kohm, low enough to damp the L3 tank seen at g3 so that mu stays above 1
.ends lna_stage2
