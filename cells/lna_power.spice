* Supply headers and their drivers
.subckt lna_power pwr_n on vdda vdd1 vdd2 vss

* Gate drivers on vdda
xdrive1_n on pwr_n vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u  $ small load on the sequencer output, its output is on
xdrive1_p on pwr_n vdda vdda sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xdrive2_n drive_a on vss vss sg13_lv_nmos w=3u l=0.13u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u  $ taper of 3 toward the headers
xdrive2_p drive_a on vdda vdda sg13_lv_pmos w=6u l=0.13u ng=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u
xdrive3_n drive_b drive_a vss vss sg13_lv_nmos w=9u l=0.13u ng=1 as=3.06p ad=3.06p ps=18.68u pd=18.68u
xdrive3_p drive_b drive_a vdda vdda sg13_lv_pmos w=18u l=0.13u ng=1 as=6.12p ad=6.12p ps=36.68u pd=36.68u
xdrive4_n header_gate drive_b vss vss sg13_lv_nmos w=8u l=0.13u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u  $ slows the header turn-on to about 1 ns against inrush
xdrive4_p header_gate drive_b vdda vdda sg13_lv_pmos w=54u l=0.13u ng=6 as=12.96p ad=10.26p ps=74.88u pd=56.28u  $ fast turn-off

* Headers
xheader1 vdd1 header_gate vdda vdda sg13_lv_pmos w=700u l=0.13u ng=70 as=136p ad=133p ps=747.2u pd=726.6u  $ 25 mV at 6.2 mA, ss_hot 1.08 V
xheader2 vdd2 header_gate vdda vdda sg13_lv_pmos w=340u l=0.13u ng=34 as=67.6p ad=64.6p ps=373.5u pd=352.9u  $ 25 mV at 2.9 mA, ss_hot 1.08 V

* Decoupling
xcap_vdd1 vdd1 vss cap_cmim w=50u l=50u  $ 3.8 pF
xcap_vdd2 vdd2 vss cap_cmim w=50u l=50u  $ 3.8 pF
.ends lna_power
