* Model block: supply current of the core through an enable, one cycle of precharge and a disable
.include setup.spice
.option klu

* supplies
vdda vdda 0 {vdd}
vbench vbench 0 {vdd}

* enable at 2 ns with one 8 ns cycle of precharge, disable at 70 ns, through kit buffers
vpower power_source 0 PWL(0 {vdd} 2n {vdd} 2.1n 0 70n 0 70.1n {vdd})
vprecharge precharge_source 0 PWL(0 0 2n 0 2.1n {vdd} 10n {vdd} 10.1n 0)
xpower power_source pwr_n vbench 0 driver
xprecharge precharge_source pre vbench 0 driver

* 50 ohm source at rest
vsource emf 0 0
rsource emf port 50
xpackage port rfin package

* core with its passives, load and reference
xcore gin s1 d2 vdd1 vout iref pwr_n pre vdda 0 lna_core
xpassives rfin gin s1 d2 vdd1 0 lna_passives
xdetector vout vbench 0 detector
xreference iref vbench 0 reference

.control
save i(vdda) v(pwr_n) v(pre)
tran 50p 80n 0 50p
linearize
set wr_singlescale
let idd = -i(vdda)
wrdata settle.txt idd v(pwr_n) v(pre)
.endc
.end
