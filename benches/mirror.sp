* M1 bias current under mismatch
.include ../cells/lna_stage1.spice
.include ../cells/lna_stage2.spice
.include ../cells/lna_bias.spice
.include ../cells/lna_power.spice
.include ../cells/lna_passives.spice

* supply
vdda vdda 0 {vdd}

* An ideal 50 uA stands for the reference here, so that the samples hold the
* macro's own mismatch and none of the bench's.
iref 0 iref 50u

* enabled blocks as in lna_core, with M1's drain current taken at d2
xpower pwr_n on vdda vdd1 vdd2 0 lna_power
xbias iref vb1 vcas vbp g1 g3 vout pre on vdd1 vdd2 0 lna_bias
xstage1 gin g1 s1 d2 vb1 vcas 0 lna_stage1
xstage2 d2 g3 g3 vout vbp vdd2 0 lna_stage2
xpassives rfin gin s1 unused vdd1 0 lna_passives
vdrain vdd1 d2 0
xtiepower pwr_n vdda 0 sg13g2_tielo
xtieprecharge pre vdda 0 sg13g2_tielo

.control
op
* against the design current of M1
let i1_ma = 1000*i(vdrain)
let i1_error_pct = 100*abs(i(vdrain)/5.5e-3 - 1)
print i1_ma i1_error_pct
.endc
.end
