* Model tone: an 8 GHz tone of set available power through the model, enabled
.include fitted.spice

* supplies
vdda vdda 0 {vdd}
vbench vbench 0 {vdd}

* available source power in dBm, set by orthoband.records for each level
.param power_dbm=-40
.param amplitude={sqrt(8*50*1e-3*10**(power_dbm/10))}
vsource emf 0 sin(0 {amplitude} 8e9)
rsource emf port 50
xpackage port rfin package

* model enabled, with the detector as load
vpower pwr_n 0 0
vprecharge pre 0 0
nlna rfin vout pwr_n pre vdda 0 orthoband_fit
xdetector vout vbench 0 detector

.control
save v(vout) v(emf)
tran 3p 6n 0 3p
set wr_singlescale
wrdata tone.txt v(vout) v(emf)
.endc
.end
