sp bench: S-parameters of lna_top with package and board, 0.1 to 10 GHz
.include circuits/lna_top.spice
.include benches/package.spice
.include benches/board.spice

* supplies and test pin, TEST high in test mode
.param test_high=0
vsupply vdd_board 0 {vdd}
vsupplyo vddo_board 0 {vdd}
vtee tee 0 {vdd}
vtest test_board 0 {test_high*vdd}

* amplifier on its board
xpackage in_board out_board vdd_board vddo_board 0 test_board det_board in out vdd vddo vss test det package
xboard source load in_board out_board tee det_board board
xdut in out test det vdd vddo vss lna_top

* ports
vport1 source 0 dc 0 ac 1 portnum 1 z0 50
vport2 load 0 dc 0 ac 1 portnum 2 z0 50

* start the bias core, G and IN from their working state; a bare operating
* point can land a mismatch sample on a false solution far outside the supplies
.nodeset v(xdut.xbias.nbias)=0.45 v(xdut.xbias.pmos_gate)=0.55 v(xdut.g)=0.8 v(in)=0.55

.control
set num_threads=1
option method=gear reltol=1e-4 rshunt=1e9
sp lin 199 1e8 1e10
set wr_singlescale
set wr_vecnames
wrdata sp.dat S_1_1 S_2_1 S_1_2 S_2_2
.endc
.end
