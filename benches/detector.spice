* Detector input pair copy
.subckt detector vout vdd vss
* input wiring and pad of the detector
cwire vout vss 60f

* ac coupling into the pair
xcc vout gp cap_cmim w=8.2u l=8.2u
xrbp gp vbias vss rppd w=0.5u l=37u
xrbn gn vbias vss rppd w=0.5u l=37u

* gate bias divider, about 0.55 V
xrtop vdd vbias vss rppd w=0.5u l=40u
xrbot vbias vss vss rppd w=0.5u l=36u
xcb vbias vss cap_cmim w=10u l=10u

* pair, loads and tail
xm1 dp gp tail vss sg13_lv_nmos w=10u l=0.13u ng=2 as=1.9p ad=1.5p ps=13.8u pd=10.6u
xm2 dn gn tail vss sg13_lv_nmos w=10u l=0.13u ng=2 as=1.9p ad=1.5p ps=13.8u pd=10.6u
xrlp vdd dp vss rppd w=1u l=8u
xrln vdd dn vss rppd w=1u l=8u
xmt tail vbias vss vss sg13_lv_nmos w=4u l=0.5u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
.ends detector
