float_test bench: S-parameters and DET with the TEST pad left open on the board
.include circuits/lna_top.spice
.include benches/package.spice
.include benches/board.spice

* supplies; the TEST bond wire ends at an open board node
vsupply vdd_board 0 {vdd}
vsupplyo vddo_board 0 {vdd}
vtee tee 0 {vdd}

* amplifier on its board
xpackage in_board out_board vdd_board vddo_board 0 test_open det_board in out vdd vddo vss test det package
xboard source load in_board out_board tee det_board board
xdut in out test det vdd vddo vss lna_top

* ports
vport1 source 0 dc 0 ac 1 portnum 1 z0 50
vport2 load 0 dc 0 ac 1 portnum 2 z0 50

.nodeset v(xdut.xbias.nbias)=0.45 v(xdut.xbias.pmos_gate)=0.55 v(xdut.g)=0.8 v(in)=0.55

.control
set num_threads=1
option method=gear reltol=1e-4
op
let det_mv = 1000*v(det_board)
let test_mv = 1000*v(test)
echo "det_mv = $&det_mv"
echo "test_mv = $&test_mv"
sp lin 199 1e8 1e10
set wr_singlescale
set wr_vecnames
wrdata sp.dat S_1_1 S_2_1 S_1_2 S_2_2
.endc
.end
