* Bench reference current
.subckt reference iref vsup vss
* 50 uA set into a PMOS mirror, so that an opened iref path only takes the output into triode
iset pg vss 50u
xmp1 pg pg vsup vsup sg13_lv_pmos w=8u l=1u ng=2 as=1.52p ad=1.2p ps=11.04u pd=8.6u
xmp2 iref pg vsup vsup sg13_lv_pmos w=8u l=1u ng=2 as=1.52p ad=1.2p ps=11.04u pd=8.6u
.ends reference
