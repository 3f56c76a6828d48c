* Model block: stage 1 to d2, from the source through the ladder and the cascode
.include setup.spice
.option klu

* supplies
vdda vdda 0 {vdd}
vbench vbench 0 {vdd}

* 50 ohm source and bond wire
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
set wr_singlescale
op
let supply_ma = -1000*i(vdda)
let vout_dc_v = v(vout)
print supply_ma vout_dc_v
wrdata stage1_op.txt supply_ma vout_dc_v
ac lin 141 2e9 16e9
let stage1 = v(d2)/v(rfin)
let divider = v(rfin)/v(emf)
wrdata stage1.txt stage1 divider
.endc
.end
