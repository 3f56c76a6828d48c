* Stage-2 bias loop gain
.include ../cells/lna_stage1.spice
.include ../cells/lna_stage2.spice
.include ../cells/lna_bias.spice
.include ../cells/lna_power.spice
.include ../cells/lna_passives.spice
.include detector.spice

* supply and reference
vdda vdda 0 {vdd}
iref 0 iref 50u

* enabled blocks as in lna_core, the loop opened between Rfb and g3
xpower pwr_n on vdda vdd1 vdd2 0 lna_power
xbias iref vb1 vcas vbp g1 g3 vout pre on vdd1 vdd2 0 lna_bias
xstage1 gin g1 s1 d2 vb1 vcas 0 lna_stage1
xstage2 d2 g3 fb vout vbp vdd2 0 lna_stage2
xpassives rfin gin s1 d2 vdd1 0 lna_passives
xdetector vout vdda 0 detector
xtiepower pwr_n vdda 0 sg13g2_tielo
xtieprecharge pre vdda 0 sg13g2_tielo
rsource rfin 0 50

* Middlebrook's double injection at the break
vinject g3 fb dc 0 ac 1
iinject 0 g3 dc 0 ac 0

.control
ac dec 20 1e6 20e9
let voltage_ratio = -v(fb)/v(g3)
alter vinject acmag=0
alter iinject acmag=1
ac dec 20 1e6 20e9
let current_ratio = i(vinject)/(1 - i(vinject))
let loop = (ac1.voltage_ratio*current_ratio - 1)/(ac1.voltage_ratio + current_ratio + 2)
let loop_db = db(loop)
let loop_deg = 180/pi*cph(loop)
meas ac crossover when loop_db=0 fall=1
meas ac phase find loop_deg at=crossover
meas ac dc_gain_db find loop_db at=1e6
let pm_deg = 180 + phase
let crossover_ghz = crossover/1e9
print pm_deg crossover_ghz dc_gain_db
.endc
.end
