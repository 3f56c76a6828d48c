* Wake-up settling at 100 ns
.include macro.spice

* supplies
vdda vdda 0 {vdd}
vddd vddd 0 {vddd}

.param tpre=1
* tpre code of a cycle count: 00 is 1 cycle, 11 is 4
.param code={tpre-1}
.param bit1={floor(code/2)}
.param bit0={code-2*bit1}

* enable one cycle before the sampling edge
ven en_source 0 PWL(0 0 10n 0 10.1n {vddd})
vtpre1 tpre1_source 0 {bit1*vddd}
vtpre0 tpre0_source 0 {bit0*vddd}

* the cycle count asked for and the clock period, for the check of the code
vcycles cycles 0 {tpre}
vperiod period_seconds 0 {period}

* 8 GHz bursts over the windows ending 100 ns and 240 ns after the enable edge
.param amplitude=2m
bsource emf 0 V={amplitude*sin(2*pi*8e9*time)*(u(time-105n)-u(time-110.5n)+u(time-245n)-u(time-250.5n))}

* force 5 ps steps inside the bursts
vgrid1 grid1 0 PULSE(0 1 105n 2.5p 2.5p 0 5p 1100)
vgrid2 grid2 0 PULSE(0 1 245n 2.5p 2.5p 0 5p 1100)
rgrid1 grid1 0 1meg
rgrid2 grid2 0 1meg

.control
save v(vout) v(vddd) v(xdut.pre) v(rdy) i(vdda) i(vddd) v(cycles) v(period_seconds)
tran 50p 251n 0 200p
set wr_singlescale
let idd = -(i(vdda) + i(vddd))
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
wrdata wake.txt idd v(vout)
.endc
.end
