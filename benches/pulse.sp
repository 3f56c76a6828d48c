* One UWB pulse after wake-up
.include macro.spice

* KLU: about three times faster than Sparse on the extracted core; the figures move by less than 0.002 dB and 0.001 %
.option klu

* trtol of 1 in place of 7: at the default the step control left steps of up to 200 ps inside the
* pulse and read the gain 0.24 dB low at tt against 1 ps steps; at 1 it reads 0.03 dB low
.option trtol=1

* supplies
vdda vdda 0 {vdd}
vddd vddd 0 {vddd}

* enable one cycle before the sampling edge, tpre code 01
ven en_source 0 PWL(0 0 10n 0 10.1n {vddd})
vtpre1 tpre1_source 0 0
vtpre0 tpre0_source 0 {vddd}

* Gaussian pulse on 8 GHz, sigma 0.2 ns, so its 10 dB band is about 6.3 to 9.7 GHz
.param amplitude=4m center=120n sigma=0.2n
bsource emf 0 V={amplitude*cos(2*pi*8e9*(time-center))*exp(-0.5*((time-center)/sigma)**2)}

.control
save v(vout) v(emf) v(rdy)
tran 50p 126n 0 200p
set wr_singlescale
let half = v(emf)/2
wrdata pulse.txt v(vout) half
.endc
.end
