two-tone bench: 1.2 and 1.22 GHz at -40 dBm a tone from 50 ohm, from the operating point
.include circuits/lna_top.spice
.include benches/package.spice
.include benches/board.spice

* supplies and test pin
vsupply vdd_board 0 {vdd}
vsupplyo vddo_board 0 {vdd}
vtee tee 0 {vdd}
vtest test_board 0 0

* two tones in series behind one 50 ohm source, emf peak sqrt(8 x 50 ohm x P)
* each, 6.3246 mV at -40 dBm
.param emf_peak=6.3246m
vtone1 emf mid dc 0 sin(0 {emf_peak} 1.2e9)
vtone2 mid 0 dc 0 sin(0 {emf_peak} 1.22e9)
rsource emf source 50
rload load 0 50
xpackage in_board out_board vdd_board vddo_board 0 test_board det_board in out vdd vddo vss test det package
xboard source load in_board out_board tee det_board board
xdut in out test det vdd vddo vss lna_top

* start the bias core from its working state; a bare operating point can
* land on a false solution far outside the supplies
.nodeset v(xdut.xbias.nbias)=0.45 v(xdut.xbias.pmos_gate)=0.55

* the tones and both third-order products (1.18 and 1.24 GHz) are whole
* multiples of the 20 MHz beat, so the last 100 ns hold two whole beat periods
* after 100 ns for the DC blocks and the input's turn-on to settle
.control
set num_threads=1
option method=gear reltol=1e-4
save load
tran 5p 200n 0 5p
let out = v(load)
set wr_singlescale
set wr_vecnames
wrdata two_tone.dat out
.endc
.end
