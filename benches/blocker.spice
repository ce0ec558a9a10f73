blocker bench: gain of a -60 dBm tone at 1.2 GHz alone and under a -20 dBm blocker at 2.42 GHz, from the operating point
.include circuits/lna_top.spice
.include benches/package.spice
.include benches/board.spice

* supplies and test pin
vsupply vdd_board 0 {vdd}
vsupplyo vddo_board 0 {vdd}
vtee tee 0 {vdd}
vtest test_board 0 0

* tone and blocker in series behind one 50 ohm source, emf peak
* sqrt(8 x 50 ohm x P): 0.63246 mV at -60 dBm, 63.246 mV at -20 dBm
.param blocker_peak=0
vtone emf mid dc 0 sin(0 0.63246m 1.2e9)
vblocker mid 0 dc 0 sin(0 {blocker_peak} 2.42e9)
rsource emf source 50
rload load 0 50
xpackage in_board out_board vdd_board vddo_board 0 test_board det_board in out vdd vddo vss test det package
xboard source load in_board out_board tee det_board board
xdut in out test det vdd vddo vss lna_top

* start the bias core from its working state; a bare operating point can
* land on a false solution far outside the supplies
.nodeset v(xdut.xbias.nbias)=0.45 v(xdut.xbias.pmos_gate)=0.55

* 1.2 and 2.42 GHz and all their mixing products are whole multiples of
* 20 MHz, so a fit over whole 50 ns periods separates the tone from the rest
.control
set num_threads=1
option method=gear reltol=1e-4
save load
set wr_singlescale
set wr_vecnames

* tone alone
tran 5p 100n 0 5p
let out = v(load)
wrdata blocker_alone.dat out

* under the blocker; the gain settles within 10 ns of the start at typical and
* slow_cold, and the post compares the last two 50 ns spans
alterparam blocker_peak=63.246m
reset
tran 5p 150n 0 5p
let out = v(load)
wrdata blocker_blocked.dat out
.endc
.end
