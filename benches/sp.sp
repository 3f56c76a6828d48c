* Input match and stability
.include enabled.spice
.include package.spice
.include detector.spice
.include reference.spice

* KLU: the extracted core's sweeps run many times faster than on Sparse
.option klu

* supplies
vdda vdda 0 {vdd}
vbench vbench 0 {vdd}

* port 1 ahead of the bond wire
vport1 port 0 dc 0 ac 1 portnum 1 z0 50
xpackage port rfin package

* amplifier, its load and its reference
xdut rfin vout iref vdda 0 enabled
xdetector vout vbench 0 detector
xreference iref vbench 0 reference

* port 2 at vout behind a DC block, so that its 50 ohm does not pull the bias
cblock vout out2 1n
vport2 out2 0 dc 0 ac 0 portnum 2 z0 50

.control
sp lin 400 0.1e9 20e9
set wr_singlescale
wrdata sp.txt S_1_1 S_2_1 S_1_2 S_2_2
.endc
.end
