* Model block: stage 2 with its PMOS load, open-circuit gain from d2 and output impedance
.include setup.spice
.option klu

* supplies
vdda vdda 0 {vdd}
vbench vbench 0 {vdd}

* source at rest
vsource emf 0 0
rsource emf port 50
xpackage port rfin package

* d2 forced through 100 pF, so that stage 1 and L3 keep only the bias; vout left open
vdrive drive 0 dc 0 ac 1
cdrive drive d2 100p
iout 0 vout dc 0 ac 0

* core enabled with its passives and reference, no detector
xcore gin s1 d2 vdd1 vout iref pwr_n pre vdda 0 lna_core
xpassives rfin gin s1 d2 vdd1 0 lna_passives
xtiepower pwr_n vdda 0 sg13g2_tielo
xtieprecharge pre vdda 0 sg13g2_tielo
xreference iref vbench 0 reference

.control
set wr_singlescale
* open-circuit gain from d2
ac lin 141 2e9 16e9
let stage2 = v(vout)/v(d2)
wrdata stage2.txt stage2
* output impedance, d2 held
alter vdrive ac = 0
alter iout ac = 1
ac lin 141 2e9 16e9
wrdata output.txt v(vout)
.endc
.end
