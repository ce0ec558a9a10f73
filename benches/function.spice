function bench: supply ramp, start-up and a -40 dBm tone at 1.2 GHz through the whole amplifier
.include circuits/lna_top.spice
.include benches/package.spice
.include benches/board.spice

* supplies ramp from zero in 1 us, TEST low
vsupply vdd_board 0 pwl(0 0 1u {vdd})
vsupplyo vddo_board 0 pwl(0 0 1u {vdd})
vtee tee 0 pwl(0 0 1u {vdd})
vtest test_board 0 0

* -40 dBm available from 50 ohm, 6.3246 mV emf peak
vtone emf 0 dc 0 sin(0 6.3246m 1.2e9)
rsource emf source 50
rload load 0 50
xpackage in_board out_board vdd_board vddo_board 0 test_board det_board in out vdd vddo vss test det package
xboard source load in_board out_board tee det_board board
xdut in out test det vdd vddo vss lna_top

.control
set num_threads=1
option method=gear reltol=1e-4
save load
tran 20p 3u 0 20p
let out = v(load)
set wr_singlescale
set wr_vecnames
wrdata function.dat out
.endc
.end
