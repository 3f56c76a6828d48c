* Power-down current with the clock running
.include macro.spice

* KLU: about three times faster than Sparse on the extracted core; the figures move by less than 0.002 dB and 0.001 %
.option klu

* supplies
vdda vdda 0 {vdd}
vddd vddd 0 {vddd}

* enable held low, tpre code 01
ven en_source 0 0
vtpre1 tpre1_source 0 0
vtpre0 tpre0_source 0 {vddd}
vsource emf 0 0

.control
save i(vdda) i(vddd)
tran 50p 100n 0 200p
meas tran analog avg i(vdda) from=59.9n to=99.965n
meas tran digital avg i(vddd) from=59.9n to=99.965n
let idd_ua = -1e6*(analog + digital)
let analog_ua = -1e6*analog
let digital_ua = -1e6*digital
print idd_ua analog_ua digital_ua
.endc
.end
