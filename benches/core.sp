* Core gain at 8 GHz, lumped passives, 50 ohm source, no package
.include ../cells/lna_core.spice
.include ../cells/lna_passives.spice
.include detector.spice
.include reference.spice

* supplies
vdda vdda 0 {vdd}
vbench vbench 0 {vdd}

* 50 ohm source, EMF of 1 V, straight onto rfin
vsource emf 0 dc 0 ac 1
rsource emf rfin 50

* core with its passives, enabled by kit tie cells as in the enabled fixture
xcore gin s1 d2 vdd1 vout iref pwr_n pre vdda 0 lna_core
xpassives rfin gin s1 d2 vdd1 0 lna_passives
xtiepower pwr_n vdda 0 sg13g2_tielo
xtieprecharge pre vdda 0 sg13g2_tielo

* detector input pair as the load, bench reference current
xdetector vout vbench 0 detector
xreference iref vbench 0 reference

.control
op
let vout_dc_v = v(vout)
print vout_dc_v
ac lin 3 7.9e9 8.1e9
* voltage gain is vout over half the EMF
meas ac vout_db find vdb(vout) at=8e9
let gain_db = vout_db + 20*log10(2)
print gain_db
.endc
.end
