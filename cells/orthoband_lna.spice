* orthoband-lna top level
.include lna_core.spice
.include lna_passives.spice
.include lna_seq.spice

.subckt orthoband_lna rfin vout iref clk rst_n en tpre1 tpre0 rdy vdda vddd vss
xcore gin s1 d2 vdd1 vout iref pwr_n pre vdda vss lna_core
xpassives rfin gin s1 d2 vdd1 vss lna_passives
xseq clk rst_n en tpre1 tpre0 pwr_n pre rdy vddd vss lna_seq
.ends orthoband_lna
