* Two enable windows with a pulse in each
.include macro.spice

* KLU: about three times faster than Sparse on the extracted core; the figures move by less than 0.002 dB and 0.001 %
.option klu

* trtol of 1 in place of 7: at the default the step control left steps of up to 200 ps inside the
* pulse and read the gain 0.24 dB low at tt against 1 ps steps; at 1 it reads 0.03 dB low
.option trtol=1

* supplies
vdda vdda 0 {vdd}
vddd vddd 0 {vddd}

* enable windows launched one cycle before their sampling edges, tpre code 01
ven en_source 0 PWL(0 0 10n 0 10.1n {vddd} 130.2n {vddd} 130.3n 0 146.2n 0 146.3n {vddd})
vtpre1 tpre1_source 0 0
vtpre0 tpre0_source 0 {vddd}

* Gaussian pulses on 8 GHz, sigma 0.2 ns, 140 ns apart
.param amplitude=4m first=120n second=260n sigma=0.2n
bsource emf 0 V={amplitude*(cos(2*pi*8e9*(time-first))*exp(-0.5*((time-first)/sigma)**2) + cos(2*pi*8e9*(time-second))*exp(-0.5*((time-second)/sigma)**2))}

.control
save v(vout) v(emf) v(rdy)
tran 50p 266n 0 200p
set wr_singlescale
let half = v(emf)/2
wrdata duty.txt v(vout) half
.endc
.end
