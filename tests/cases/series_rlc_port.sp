* Series RLC load behind a 50 ohm source, 20 ohm, 1 nH, 0.4 pF
vemf emf 0 dc 0 ac 1
rsource emf port 50
rload port a 20
lload a b 1n
cload b 0 0.4p

.control
ac lin 301 1e9 20e9
set wr_singlescale
wrdata series_rlc_port.txt v(port) v(emf)
.endc
.end
