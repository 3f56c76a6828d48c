* Two-tone intermodulation at 7.9 and 8.1 GHz
.include enabled.spice
.include package.spice
.include detector.spice
.include reference.spice

* KLU: about three times faster than Sparse on the extracted core; the figures move by less than 0.002 dB and 0.001 %
.option klu

* supplies
vdda vdda 0 {vdd}
vbench vbench 0 {vdd}

* two tones of -30 dBm available power each, behind 50 ohm
.param amplitude=20m
vtone1 emf middle SIN(0 {amplitude} 7.9e9)
vtone2 middle 0 SIN(0 {amplitude} 8.1e9)
rsource emf port 50
xpackage port rfin package

* amplifier, its load and its reference
xdut rfin vout iref vdda 0 enabled
xdetector vout vbench 0 detector
xreference iref vbench 0 reference

.control
save v(vout) v(emf)
tran 1p 15n 0 1p
set wr_singlescale
wrdata twotone.txt v(vout) v(emf)
.endc
.end
