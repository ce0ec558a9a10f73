tone current bench: 1.2 GHz tone current in the output pair at -27 dBm against its half-tail, from the operating point
* devices are read by their schematic names, so this bench runs with --schematic
.include circuits/lna_top.spice
.include benches/package.spice
.include benches/board.spice

* supplies and test pin
vsupply vdd_board 0 {vdd}
vsupplyo vddo_board 0 {vdd}
vtee tee 0 {vdd}
vtest test_board 0 0

* tone from 50 ohm at -27 dBm, emf peak 28.251 mV
vtone emf 0 dc 0 sin(0 28.251m 1.2e9)
rsource emf source 50
rload load 0 50
xpackage in_board out_board vdd_board vddo_board 0 test_board det_board in out vdd vddo vss test det package
xboard source load in_board out_board tee det_board board
xdut in out_chip test det vdd vddo vss lna_top
vout_pin out out_chip 0

* start the bias core and the loop from their working state, because the
* schematic at slow_cold finds no operating point from the bias core's alone
.nodeset v(xdut.xbias.nbias)=0.45 v(xdut.xbias.pmos_gate)=0.55 v(in)=0.55 v(xdut.g)=0.8 v(xdut.vref)=0.8

* the same run as the compression bench's -27 dBm level, so its last 40 ns
* are the span the compression figure is taken over
.control
set num_threads=1
option method=gear reltol=1e-4
save vout_pin#branch @n.xdut.xcore.xm3.nsg13_lv_nmos[ids] @n.xdut.xcore.xm4.nsg13_lv_nmos[ids] @n.xdut.xcore.xm7.nsg13_lv_nmos[ids]
tran 10p 250n 0 10p
let m3 = @n.xdut.xcore.xm3.nsg13_lv_nmos[ids]
let m4 = @n.xdut.xcore.xm4.nsg13_lv_nmos[ids]
let tail = @n.xdut.xcore.xm7.nsg13_lv_nmos[ids]
let out_pin = vout_pin#branch
set wr_singlescale
set wr_vecnames
wrdata tone_current.dat m3 m4 tail out_pin
.endc
.end
