* Supply power after wake-up
.include macro.spice

* KLU: about three times faster than Sparse on the extracted core; the figures move by less than 0.002 dB and 0.001 %
.option klu

* supplies
vdda vdda 0 {vdd}
vddd vddd 0 {vddd}

* enable one cycle before the sampling edge, tpre code 01
ven en_source 0 PWL(0 0 10n 0 10.1n {vddd})
vtpre1 tpre1_source 0 0
vtpre0 tpre0_source 0 {vddd}
vsource emf 0 0

.control
save i(vdda) i(vddd) v(vdda) v(vddd) v(rdy)
tran 50p 200n 0 200p
meas tran analog avg i(vdda) from=150n to=198.3n
meas tran digital avg i(vddd) from=150n to=198.3n
meas tran analog_supply avg v(vdda) from=150n to=198.3n
meas tran digital_supply avg v(vddd) from=150n to=198.3n
let rdy_level = v(rdy)/v(vddd)
meas tran rdy_rise when rdy_level=0.5 rise=1
let rdy_rise_ns = (rdy_rise - 10e-9)*1e9
let power_mw = -1000*(analog*analog_supply + digital*digital_supply)
let idd_ma = -1000*(analog + digital)
print power_mw idd_ma rdy_rise_ns
.endc
.end
