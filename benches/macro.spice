* Macro in its bench surroundings
.include ../cells/orthoband_lna.spice
.include package.spice
.include detector.spice
.include reference.spice
.include driver.spice

* The including deck gives the supplies vdda and vddd, the EMF behind 50 ohm (emf),
* en_source, and the tpre code levels tpre1_source and tpre0_source.

* bench supply of the drivers and fixtures
vbench vbench 0 {vddd}

* 124.8 MHz clock, rising edges at 9.7 ns plus whole periods, so that an enable edge
* at 10 ns is launched one cycle before its sampling edge
.param period=8.013n
vclock clock_source 0 PULSE(0 {vddd} 1.687n 100p 100p {period/2-100p} {period})
xclock clock_source clk vbench 0 driver

* reset, released at 2 ns unless the deck says later
.param released=2n
vreset reset_source 0 PWL(0 0 {released} 0 {released+0.1n} {vddd})
xreset reset_source rst_n vbench 0 driver

* enable and tpre code
xenable en_source en vbench 0 driver
xtpre1 tpre1_source tpre1 vbench 0 driver
xtpre0 tpre0_source tpre0 vbench 0 driver

* 50 ohm source and bond wire
rsource emf port 50
xpackage port rfin package

* macro, its load and its reference
xdut rfin vout iref clk rst_n en tpre1 tpre0 rdy vdda vddd 0 orthoband_lna
xdetector vout vbench 0 detector
xreference iref vbench 0 reference
