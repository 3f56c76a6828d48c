* Series RLC two-port, 20 ohm, 1 nH, 0.4 pF
vport1 p1 0 dc 0 ac 1 portnum 1 z0 50
vport2 p2 0 dc 0 ac 1 portnum 2 z0 50
rseries p1 a 20
lseries a b 1n
cseries b p2 0.4p

.control
sp lin 301 1e9 20e9
set wr_singlescale
wrdata series_rlc_sp.txt S_1_1 S_2_1 S_1_2 S_2_2
.endc
.end
