* Model pulse train: duty-cycled enable windows with UWB pulses
.include fitted.spice

* supplies; the quiet copy has its own, so that i(vdda) is the recorded model's alone
vdda vdda 0 {vdd}
vquiet vdda_quiet 0 {vdd}
vbench vbench 0 {vdd}

* enable windows as the sequencer drives them with tpre code 00
* pwr_n is low for window from each period's start, pre high for its first precharge; rdy would rise settle after pre falls
.param start=10n period=500n window=280n precharge=8n settle=64n windows=50
vpower power_source 0 PULSE({vdd} 0 {start} 0.1n 0.1n {window - 0.1n} {period})
vprecharge precharge_source 0 PULSE(0 {vdd} {start} 0.1n 0.1n {precharge - 0.1n} {period})
xpower power_source pwr_n vbench 0 driver
xprecharge precharge_source pre vbench 0 driver

* Gaussian pulses on 8 GHz, sigma 0.2 ns, as in the transistor pulse bench
.param amplitude=4m sigma=0.2n carrier=8e9
.func burst(offset) {amplitude*cos(2*pi*carrier*offset)*exp(-0.5*(offset/sigma)**2)}

* settled pulses: count in each window, spacing apart, the first at first after the window opens
.param first=80n spacing=10n count=20
.func local(t) {t - start - period*floor((t - start)/period)}
.func slot(t) {min(max(floor((local(t) - first)/spacing + 0.5), 0), count - 1)}
bsettled settled 0 V={u(time - start)*u(start + windows*period - time)*burst(local(time) - first - spacing*slot(time))}

* early pulses, one in each of the first windows, during precharge or settling
* ngspice takes no .func inside a conditional, so the windows are spelt out
.param early1=2.5n early2=4.5n early3=10n early4=12n early5=16n early6=24n early7=40n early8=64n
bearly early 0 V={burst(time - start - early1) + burst(time - start - period - early2)
+ + burst(time - start - 2*period - early3) + burst(time - start - 3*period - early4)
+ + burst(time - start - 4*period - early5) + burst(time - start - 5*period - early6)
+ + burst(time - start - 6*period - early7) + burst(time - start - 7*period - early8)}
bsource emf 0 V={v(settled) + v(early)}

* recorded model behind the 50 ohm source and bond wire, into the detector
rsource emf port 50
xpackage port rfin package
nlna rfin vout pwr_n pre vdda 0 orthoband_fit
xdetector vout vbench 0 detector

* quiet copy with the source at rest: its vout is the recorded model's baseline on the same time points
rquiet port_quiet 0 50
xpackage_quiet port_quiet rfin_quiet package
nquiet rfin_quiet vout_quiet pwr_n pre vdda_quiet 0 orthoband_fit
xdetector_quiet vout_quiet vbench 0 detector

* step control alone places the points inside the pulses; at the default trtol of 7 it read a pulse
* 0.15 dB below a run at 1 ps steps, at 1 within 0.03 dB for 40 % more points
.option trtol=1
.tran 50p {start + windows*period} 0 200p

.control
save v(vout) v(vout_quiet) v(emf) i(vdda)
run
set wr_singlescale
* steps after an enable edge fall below the 10 fs that the default digits resolve at 10 us
set numdgt=12
let half = v(emf)/2
let idd = -i(vdda)
wrdata train.txt v(vout) v(vout_quiet) half idd
.endc
.end
