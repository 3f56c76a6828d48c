* Analog path held enabled
.include ../cells/lna_core.spice
.include ../cells/lna_passives.spice

* Kit tie cells stand where the sequencer's pwr_n and pre would be once settled, for the
* small-signal benches that have no clock.
.subckt enabled rfin vout iref vdda vss
xcore gin s1 d2 vdd1 vout iref pwr_n pre vdda vss lna_core
xpassives rfin gin s1 d2 vdd1 vss lna_passives
xtiepower pwr_n vdda vss sg13g2_tielo
xtieprecharge pre vdda vss sg13g2_tielo
.ends enabled
