* Wake-up settling through the supply wire, at 100 ns and at rdy's rise
.include macro.spice

* KLU: about three times faster than Sparse on the extracted core; the figures move by less than 0.002 dB and 0.001 %
.option klu

* vdda through the supply wiring that the receiver shares, vddd ideal
vsupply supply 0 {vdd}
lwire supply wire 1n
rwire_loss supply wire 503  $ Q of 10 at 8 GHz
rwire wire vdda 0.1
vddd vddd 0 {vddd}

.param tpre=1
* tpre code of a cycle count: 00 is 1 cycle, 11 is 4
.param code={tpre-1}
.param bit1={floor(code/2)}
.param bit0={code-2*bit1}

* Enable one cycle before its sampling edge. The sequencer raises pre on that edge,
* lowers it tpre cycles later and raises rdy seven cycles after that.
.param enable=10n
.param first_edge=1.687n  $ first clock edge of the bench fixture
.param sampled={first_edge + (floor((enable - first_edge)/period) + 1)*period}
.param ready={sampled + (tpre + 7)*period}
ven en_source 0 PWL(0 0 {enable} 0 {enable+0.1n} {vddd})
vtpre1 tpre1_source 0 {bit1*vddd}
vtpre0 tpre0_source 0 {bit0*vddd}

* the cycle count asked for, the clock period and rdy's clock edge, for the post script
vcycles cycles 0 {tpre}
vperiod period_seconds 0 {period}
vready ready_edge 0 {ready}

* 8 GHz bursts over 106.5 to 110.5 ns, around rdy's clock edge and over 246.5 to 250.5 ns.
* The output tone settles within 0.3 ns, so 1 ns of burst before each measuring window is enough.
.param amplitude=2m
.param lead=1n
.param tail=3.5n
btone tone 0 V={max(max(u(time-106.5n)*u(110.5n-time), u(time-246.5n)*u(250.5n-time)), u(time-ready+lead)*u(ready+tail-time))}
bsource emf 0 V={amplitude*sin(2*pi*8e9*time)}*v(tone)

* force 5 ps steps inside the bursts
vgrid1 grid1 0 PULSE(0 1 106.5n 5p 5p 0 10p 400)
vgrid2 grid2 0 PULSE(0 1 246.5n 5p 5p 0 10p 400)
vgrid3 grid3 0 PULSE(0 1 {ready-lead} 5p 5p 0 10p {floor((lead+tail)/10p+0.5)})
rgrid1 grid1 0 1meg
rgrid2 grid2 0 1meg
rgrid3 grid3 0 1meg

.control
save v(vout) v(vddd) v(xdut.pre) v(rdy) i(vsupply) i(vddd) v(vdda) v(tone) v(xdut.xcore.vb1) v(xdut.xcore.g1)
save v(cycles) v(period_seconds) v(ready_edge)
tran 50p 251n 0 200p
set wr_singlescale
let idd = -(i(vsupply) + i(vddd))
let ia = -i(vsupply)
let pre_level = v(xdut.pre)/v(vddd)
let rdy_level = v(rdy)/v(vddd)
meas tran pre_rise when pre_level=0.5 rise=1
meas tran pre_fall when pre_level=0.5 fall=1
meas tran rdy_rise when rdy_level=0.5 rise=1
let pre_fall_ns = (pre_fall - 10e-9)*1e9
let rdy_rise_ns = (rdy_rise - 10e-9)*1e9
let pre_cycles = (pre_fall - pre_rise)/v(period_seconds)[0]
let pre_cycle_error = abs(pre_cycles - v(cycles)[0])
print pre_fall_ns rdy_rise_ns pre_cycles pre_cycle_error
let time_points = length(time)
print time_points
wrdata wake.txt idd v(vout) ia v(vdda) rdy_level pre_level v(tone) v(ready_edge) v(xdut.xcore.vb1) v(xdut.xcore.g1)
.endc
.end
