* Precharge switches held and released, at the core's operating points
.include ../cells/lna_core.spice
.include ../cells/lna_passives.spice
.include detector.spice
.include reference.spice

* supplies
vdda vdda 0 {vdd}
vbench vbench 0 {vdd}

* 50 ohm source at rest
vsource emf 0 0
rsource emf rfin 50

* core with its passives, headers on, precharge first held high
xcore gin s1 d2 vdd1 vout iref pwr_n pre vdda 0 lna_core
xpassives rfin gin s1 d2 vdd1 0 lna_passives
xdetector vout vbench 0 detector
xreference iref vbench 0 reference
vpower pwr_n 0 0
vprecharge pre 0 {vdd}

.control
* precharge held: the vcas bypass pulls vcas toward vdd1
op
let vcas_held_mv = 1000*(v(vdd1) - v(xcore.vcas))
let g1_held_mv = 1000*(v(xcore.vb1) - v(xcore.g1))
let vout_held_mv = 1000*(v(vout) - v(xcore.g3))
print vcas_held_mv g1_held_mv vout_held_mv
* precharge released: vcas falls to its diode branch
alter vprecharge dc = 0
op
let vcas_released_mv = 1000*(v(vdd1) - v(xcore.vcas))
let g1_released_mv = 1000*(v(xcore.vb1) - v(xcore.g1))
let vcas_share = op1.vcas_held_mv/vcas_released_mv
print vcas_released_mv g1_released_mv vcas_share
.endc
.end
