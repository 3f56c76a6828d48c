* Two enable windows with a pulse in each
.include macro.spice

* KLU: about three times faster than Sparse on the extracted core; the figures move by less than 0.002 dB and 0.001 %
.option klu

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

* force 5 ps steps around each pulse
vgrid1 grid1 0 PULSE(0 1 115n 2.5p 2.5p 0 5p 2200)
vgrid2 grid2 0 PULSE(0 1 255n 2.5p 2.5p 0 5p 2200)
rgrid1 grid1 0 1meg
rgrid2 grid2 0 1meg

.control
save v(vout) v(emf) v(rdy)
tran 50p 266n 0 200p
set wr_singlescale
let half = v(emf)/2
wrdata duty.txt v(vout) half
.endc
.end
