* Model response: source to vout, enabled, over a band wide enough for the pulse spectrum
.include fitted.spice

* supplies
vdda vdda 0 {vdd}
vbench vbench 0 {vdd}

* 50 ohm source, EMF of 1 V
vsource emf 0 dc 0 ac 1
rsource emf port 50
xpackage port rfin package

* model enabled, with the detector as load
vpower pwr_n 0 0
vprecharge pre 0 0
nlna rfin vout pwr_n pre vdda 0 orthoband_fit
xdetector vout vbench 0 detector

.control
ac lin 281 1e9 15e9
set wr_singlescale
let h = 2*v(vout)
wrdata response.txt h
.endc
.end
