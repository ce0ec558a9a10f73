matched 6 dB resistive pi attenuator, S-parameters and noise at 290 K
.temp 16.85

.subckt pi a b
r1 a 0 150
r2 a b 37.5
r3 b 0 150
.ends

* s-parameter ports
v1 p1 0 dc 0 ac 1 portnum 1 z0 50
x1 p1 p2 pi
v2 p2 0 dc 0 ac 0 portnum 2 z0 50

* noiseless source resistance and load
vs s 0 dc 0 ac 1
rs s n1 50 noisy=0
x2 n1 n2 pi
rl n2 0 50 noisy=0

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
sp lin 17 0.2e9 1.8e9
wrdata attenuator_sp.dat S_1_1 S_2_1 S_1_2 S_2_2
noise v(n2) vs lin 3 0.4e9 1.7e9
setplot noise1
wrdata attenuator_noise.dat inoise_spectrum onoise_spectrum
.endc
.end
