* Series resistor noise, 50 ohm source, 30 ohm, noiseless open load
vemf emf 0 dc 0 ac 1
rsource emf a 50
rseries a out 30
rload out 0 1e12 noisy=0
.temp 27

.control
noise v(out) vemf lin 41 6e9 10e9
setplot noise1
set wr_singlescale
wrdata resistor_noise.txt inoise_spectrum
.endc
.end
