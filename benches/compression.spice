compression bench: gain of a 1.2 GHz tone at -40 and -27 dBm, from the operating point
.include circuits/lna_top.spice
.include benches/package.spice
.include benches/board.spice

* supplies and test pin
vsupply vdd_board 0 {vdd}
vsupplyo vddo_board 0 {vdd}
vtee tee 0 {vdd}
vtest test_board 0 0

* tone from 50 ohm, emf peak sqrt(8 x 50 ohm x P): 6.3246 mV at -40 dBm, 28.251 mV at -27 dBm
.param emf_peak=6.3246m
vtone emf 0 dc 0 sin(0 {emf_peak} 1.2e9)
rsource emf source 50
rload load 0 50
xpackage in_board out_board vdd_board vddo_board 0 test_board det_board in out vdd vddo vss test det package
xboard source load in_board out_board tee det_board board
xdut in out test det vdd vddo vss lna_top

* start the bias core, G and IN from their working state; a bare operating
* point can land on a false solution far outside the supplies
.nodeset v(xdut.xbias.nbias)=0.45 v(xdut.xbias.pmos_gate)=0.55 v(xdut.g)=0.8 v(in)=0.55

.control
set num_threads=1
option method=gear reltol=1e-4
save load
set wr_singlescale
set wr_vecnames

* small signal
tran 10p 100n 0 10p
let out = v(load)
wrdata compression_40.dat out

* top of the detector range; this run is longer because the gain here creeps
* while the bias lines settle, with a time constant near 200 ns at slow_cold
alterparam emf_peak=28.251m
reset
tran 10p 250n 0 10p
let out = v(load)
wrdata compression_27.dat out
.endc
.end
