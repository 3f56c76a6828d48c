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

* Estimated route loads, until the drawn core replaces them
* d2, s1 and gin run out of the core to L3, Ls and Lg, so they carry more.
xroute_gin gin vss cparasitic c=15f
xroute_g1 g1 vss cparasitic c=10f
xroute_s1 s1 vss cparasitic c=15f
xroute_d2 d2 vss cparasitic c=25f
xroute_g3 g3 vss cparasitic c=10f
xroute_vout vout vss cparasitic c=15f
xroute_vb1 vb1 vss cparasitic c=15f
xroute_vcas vcas vss cparasitic c=15f
xroute_vbp vbp vss cparasitic c=15f
xroute_vdd1 vdd1 vss cparasitic c=20f
xroute_vdd2 vdd2 vss cparasitic c=20f

* Estimated MIM plate loads, 6 fF/pF on the bottom plate and 1.6 fF/pF on the top
xplate_cs2_bottom gin vss cparasitic c=30f
xplate_cs2_top g1 vss cparasitic c=8f
xplate_cex_bottom s1 vss cparasitic c=0.5f
xplate_cex_top g1 vss cparasitic c=0.1f
xplate_cc_bottom g3 vss cparasitic c=7.5f
xplate_cc_top d2 vss cparasitic c=2f
xplate_cvcas_top vcas vss cparasitic c=3.2f
.ends lna_core
