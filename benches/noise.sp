* Noise figure at vout
.include enabled.spice
.include package.spice
.include detector.spice
.include reference.spice

* supplies
vdda vdda 0 {vdd}
vbench vbench 0 {vdd}

* 50 ohm source at the circuit's temperature, referred to 290 K afterwards
vsource emf 0 dc 0 ac 1
rsource emf port 50
xpackage port rfin package

* amplifier, its load and its reference
xdut rfin vout iref vdda 0 enabled
xdetector vout vbench 0 detector
xreference iref vbench 0 reference

.control
noise v(vout) vsource lin 31 6.5e9 9.5e9
setplot noise1
set wr_singlescale
wrdata noise.txt inoise_spectrum
.endc
.end
