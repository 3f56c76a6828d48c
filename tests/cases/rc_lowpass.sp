* RC low-pass, 1 kohm and 1 pF
vin in 0 dc 0 ac 1
rseries in out 1k
cshunt out 0 1p

.control
ac dec 200 1e6 1e10
set wr_vecnames
wrdata rc_lowpass.txt v(out) v(in)
.endc
.end
