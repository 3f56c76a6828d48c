* Model comparison: the whole macro, enabled, from the source to vout
.include setup.spice
.option klu

* supplies
vdda vdda 0 {vdd}
vbench vbench 0 {vdd}

* 50 ohm source, EMF of 1 V
vsource emf 0 dc 0 ac 1
rsource emf port 50
xpackage port rfin package

* core enabled, with its passives, load and reference
xcore gin s1 d2 vdd1 vout iref pwr_n pre vdda 0 lna_core
xpassives rfin gin s1 d2 vdd1 0 lna_passives
xtiepower pwr_n vdda 0 sg13g2_tielo
xtieprecharge pre vdda 0 sg13g2_tielo
xdetector vout vbench 0 detector
xreference iref vbench 0 reference

.control
ac lin 61 6.5e9 9.5e9
set wr_singlescale
let h = 2*v(vout)
wrdata macro.txt h
.endc
.end
