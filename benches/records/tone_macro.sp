* Transistor tone: an 8 GHz tone of set available power through the whole macro, enabled
.include fitted.spice
.option klu

* supplies
vdda vdda 0 {vdd}
vbench vbench 0 {vdd}

* available source power in dBm, set by orthoband.records for each level
.param power_dbm=-40
.param amplitude={sqrt(8*50*1e-3*10**(power_dbm/10))}
vsource emf 0 sin(0 {amplitude} 8e9)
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
save v(vout) v(emf)
tran 3p 6n 0 3p
set wr_singlescale
wrdata tone.txt v(vout) v(emf)
.endc
.end
