toggle bench: TEST pulsed high and back low under a -40 dBm tone at 1.2 GHz, from the operating point
.include circuits/lna_top.spice
.include benches/package.spice
.include benches/board.spice

* tester output, 50 ohm with 2 ns edges
.subckt tester out
vpulse emf 0 pulse(0 {vdd} 100n 2n 2n 300n 1u)
rsource emf out 50
.ends tester

* supplies
vsupply vdd_board 0 {vdd}
vsupplyo vddo_board 0 {vdd}
vtee tee 0 {vdd}

* TEST from the tester; without this line the pad floats
xtester test_board tester

* -40 dBm available from 50 ohm, 6.3246 mV emf peak
vtone emf 0 dc 0 sin(0 6.3246m 1.2e9)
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
save load det_board
tran 20p 560n 0 20p
let out = v(load)
let det = v(det_board)
set wr_singlescale
set wr_vecnames
wrdata toggle.dat out det
.endc
.end
