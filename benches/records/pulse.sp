* Model pulse: the stimulus of the transistor pulse bench, with the model in the macro's place
.include fitted.spice

* supplies
vdda vdda 0 {vdd}
vbench vbench 0 {vdd}

* pwr_n and pre as the sequencer drives them after an en edge at 10 ns, tpre code 01
* pwr_n falls and pre rises 8 ns after the edge; pre falls two cycles later
vpower power_source 0 PWL(0 {vdd} 18n {vdd} 18.1n 0)
vprecharge precharge_source 0 PWL(0 0 18n 0 18.1n {vdd} 34n {vdd} 34.1n 0)
xpower power_source pwr_n vbench 0 driver
xprecharge precharge_source pre vbench 0 driver

* Gaussian pulse on 8 GHz, sigma 0.2 ns, behind 50 ohm and the bond wire
.param amplitude=4m center=120n sigma=0.2n
bsource emf 0 V={amplitude*cos(2*pi*8e9*(time-center))*exp(-0.5*((time-center)/sigma)**2)}
rsource emf port 50
xpackage port rfin package

* model, with the detector as load
nlna rfin vout pwr_n pre vdda 0 orthoband_fit
xdetector vout vbench 0 detector

* force 5 ps steps around the pulse, as the transistor bench does
vgrid grid 0 PULSE(0 1 115n 2.5p 2.5p 0 5p 2200)
rgrid grid 0 1meg

.control
save v(vout) v(emf)
set wr_singlescale
tran 50p 126n 0 200p
let half = v(emf)/2
wrdata pulse.txt v(vout) half
* again with 1 ps steps throughout, to show what the step control leaves out
reset
tran 50p 126n 0 1p
let half = v(emf)/2
wrdata pulse_fine.txt v(vout) half
.endc
.end
