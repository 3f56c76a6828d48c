* Settling supply current and tone, 30 ns and 40 ns time constants
vsupply vdd 0 dc 1.2
rsupply vdd a 1k
csupply a 0 60p
rload a 0 1k
bout out 0 v = 0.5 + 0.1 * (1 - 0.6 * exp(-time / 40n)) * sin(2 * 3.141592653589793 * 8e9 * time)

.control
tran 5p 250n 0 5p uic
let idd = -i(vsupply)
set wr_singlescale
wrdata wake_step.txt idd v(out)
.endc
.end
