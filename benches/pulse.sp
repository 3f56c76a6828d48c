* One UWB pulse after wake-up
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

* Gaussian pulse on 8 GHz, sigma 0.2 ns, so its 10 dB band is about 6.3 to 9.7 GHz
.param amplitude=4m center=120n sigma=0.2n
bsource emf 0 V={amplitude*cos(2*pi*8e9*(time-center))*exp(-0.5*((time-center)/sigma)**2)}

* force 5 ps steps around the pulse
vgrid grid 0 PULSE(0 1 115n 2.5p 2.5p 0 5p 2200)
rgrid grid 0 1meg

.control
save v(vout) v(emf) v(rdy)
tran 50p 126n 0 200p
set wr_singlescale
let half = v(emf)/2
wrdata pulse.txt v(vout) half
.endc
.end
