det bench: detector output with TEST high, 1.2 GHz tone stepped from -33 to -27 dBm
.include circuits/lna_top.spice
.include benches/package.spice
.include benches/board.spice

* supplies, TEST held high
vsupply vdd_board 0 {vdd}
vsupplyo vddo_board 0 {vdd}
vtee tee 0 {vdd}
vtest test_board 0 {vdd}

* tone source, 50 ohm
* emf peak amplitudes for -33 to -27 dBm available, sqrt(8 x 50 ohm x P),
* each level from 1.0 us + i x 450 ns after a first settle from 0.5 us; the last
* point holds the top level, because pwl() in a b source extrapolates past its ends
bsource emf 0 v = pwl(time, 0, 0, 0.5u, 0, 0.501u, 14.159m, 1.45u, 14.159m, 1.451u, 15.887m, 1.9u, 15.887m, 1.901u, 17.825m,
+ 2.35u, 17.825m, 2.351u, 20.000m, 2.8u, 20.000m, 2.801u, 22.440m, 3.25u, 22.440m, 3.251u, 25.179m, 3.7u, 25.179m, 3.701u, 28.251m,
+ 5u, 28.251m)
+ * sin(2*3.14159265358979*1.2e9*time)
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
save det_board
tran 20p 4.15u 0 20p
let det = v(det_board)
set wr_singlescale
set wr_vecnames
wrdata det.dat det
.endc
.end
