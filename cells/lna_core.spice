* Amplifier core
.include lna_stage1.spice
.include lna_stage2.spice
.include lna_bias.spice
.include lna_power.spice

.subckt lna_core gin s1 d2 vdd1 vout iref pwr_n pre vdda vss
xstage1 gin g1 s1 d2 vb1 vcas vss lna_stage1
xstage2 d2 g3 g3 vout vbp vdd2 vss lna_stage2
xbias iref vb1 vcas vbp g1 g3 vout pre on vdd1 vdd2 vss lna_bias
xpower pwr_n on vdda vdd1 vdd2 vss lna_power
.ends lna_core
