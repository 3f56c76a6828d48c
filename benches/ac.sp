* Gain and group delay from source to vout
.include enabled.spice
.include package.spice
.include detector.spice
.include reference.spice

* KLU: the extracted core's sweep runs about 25 times faster than on Sparse, with the same figures
.option klu

* supplies
vdda vdda 0 {vdd}
vbench vbench 0 {vdd}

* 50 ohm source, EMF of 1 V
vsource emf 0 dc 0 ac 1
rsource emf port 50
xpackage port rfin package

* amplifier, its load and its reference
xdut rfin vout iref vdda 0 enabled
xdetector vout vbench 0 detector
xreference iref vbench 0 reference

.control
op
let iref_v = v(iref)
let iref_headroom_v = v(vdda) - v(iref)
let vout_dc_v = v(vout)
let idd_ma = -1000*i(vdda)
print iref_v iref_headroom_v vout_dc_v idd_ma
ac lin 61 6.5e9 9.5e9
set wr_singlescale
let h = 2*v(vout)
wrdata ac.txt h
.endc
.end
