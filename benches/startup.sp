* Start-up from a supply ramp and reset release
.include macro.spice
.include enabled.spice

* Sparse stops at the first step with the enabled copy beside the unpowered macro; KLU does not
.option klu

* supplies ramp over 100 ns while reset is held
vdda vdda 0 PWL(0 0 100n {vdd})
vddd vddd 0 PWL(0 0 100n {vddd})
.param released=150n

* enable one cycle before the sampling edge, tpre code 01
ven en_source 0 PWL(0 0 162.5n 0 162.6n {vddd})
vtpre1 tpre1_source 0 0
vtpre0 tpre0_source 0 {vddd}
vsource emf 0 0

* the enabled operating point, from a copy held on from the start
vanalog analog 0 {vdd}
rsource_copy port_copy 0 50
xpackage_copy port_copy rfin_copy package
xcopy rfin_copy vout_copy iref_copy analog 0 enabled
xdetector_copy vout_copy vbench 0 detector
xreference_copy iref_copy vbench 0 reference

.control
save i(vdda) i(vanalog) v(rdy)
tran 100p 342n 0 200p
meas tran started avg i(vdda) from=300n to=340n
meas tran enabled avg i(vanalog) from=300n to=340n
let idd_error_pct = 100*abs(started - enabled)/abs(enabled)
let idd_ma = -1000*started
print idd_error_pct idd_ma
.endc
.end
