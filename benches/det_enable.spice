det_enable bench: DET after TEST rises with a -33 dBm tone at 1.2 GHz present, from the operating point
.include circuits/lna_top.spice
.include benches/package.spice
.include benches/board.spice

* tester output, 50 ohm with 2 ns edges
.subckt tester out
vpulse emf 0 pulse(0 {vdd} 100n 2n 2n 10u 20u)
rsource emf out 50
.ends tester

* supplies
vsupply vdd_board 0 {vdd}
vsupplyo vddo_board 0 {vdd}
vtee tee 0 {vdd}

* TEST from the tester; without this line the pad floats
xtester test_board tester

* -33 dBm available from 50 ohm, 14.159 mV emf peak
vtone emf 0 dc 0 sin(0 14.159m 1.2e9)
rsource emf source 50
rload load 0 50
xpackage in_board out_board vdd_board vddo_board 0 test_board det_board in out vdd vddo vss test det package
xboard source load in_board out_board tee det_board board
xdut in out test det vdd vddo vss lna_top

* start the bias core from its working state; a bare operating point can
* land on a false solution far outside the supplies
.nodeset v(xdut.xbias.nbias)=0.45 v(xdut.xbias.pmos_gate)=0.55

* DET comes within 0.1 mV of its final value by 600 ns at slow and fast_hot,
* so the last 100 ns of the run give its settled value
.control
set num_threads=1
option method=gear reltol=1e-4
save test_board det_board
tran 20p 800n 0 20p
let test = v(test_board)
let det = v(det_board)
set wr_singlescale
set wr_vecnames
wrdata det_enable.dat test det
.endc
.end
