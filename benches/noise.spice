noise bench: noise figure of lna_top with a 50 ohm source held at 290 K, with and without the detector
.include circuits/lna_top.spice
.include benches/package.spice
.include benches/board.spice

* the same amplifier without lna_det, for the detector's noise cost
.subckt lna_top_nodet IN OUT TEST DET VDD VDDO VSS
XCORE IN OUT VDD VDDO VSS VBN VBP VCAS VREF VG1 G G lna_core
XBIAS VDD VSS VBN VBP VCAS VREF VG1 IN lna_bias
XDECAP VDD VDDO VSS lna_decap
XESD IN OUT TEST DET TEST_GATE VDD VSS lna_esd
.ends lna_top_nodet

* supplies and test pin
vsupply vdd_board 0 {vdd}
vsupplyo vddo_board 0 {vdd}
vtee tee 0 {vdd}
vtest test_board 0 0

* full amplifier
* source and load resistors are noiseless, so the noise referred to vsource is the
* amplifier's alone, and F = 1 + e^2/(4 k 290 K 50 ohm)
vsource emf 0 dc 0 ac 1
rsource emf source 50 noisy=0
rload load 0 50 noisy=0
xpackage in_board out_board vdd_board vddo_board 0 test_board det_board in out vdd vddo vss test det package
xboard source load in_board out_board tee det_board board
xdut in out test det vdd vddo vss lna_top

* amplifier without the detector
vsource2 emf2 0 dc 0 ac 1
rsource2 emf2 source2 50 noisy=0
rload2 load2 0 50 noisy=0
xpackage2 in_board2 out_board2 vdd_board vddo_board 0 test_board2 det_board2 in2 out2 vdd2 vddo2 vss2 test2 det2 package
xboard2 source2 load2 in_board2 out_board2 tee det_board2 board
xdut2 in2 out2 test2 det2 vdd2 vddo2 vss2 lna_top_nodet
vtest2 test_board2 0 0

* start the bias cores from their working state; a bare operating point can
* land a mismatch sample on a false solution far outside the supplies
.nodeset v(xdut.xbias.nbias)=0.45 v(xdut.xbias.pmos_gate)=0.55 v(xdut.g)=0.8 v(in)=0.55
.nodeset v(xdut2.xbias.nbias)=0.45 v(xdut2.xbias.pmos_gate)=0.55 v(xdut2.g)=0.8 v(in2)=0.55

* 1 Gohm from every node to ground settles the operating point at slow_cold
* without ngspice's transient fallback, and adds under 0.005 dB of noise figure
.control
set num_threads=1
option method=gear reltol=1e-4 rshunt=1e9
noise v(load) vsource lin 27 0.4e9 1.7e9
setplot noise1
let inoise_full = inoise_spectrum
noise v(load2) vsource2 lin 27 0.4e9 1.7e9
setplot noise3
let inoise_nodet = inoise_spectrum
let inoise_full = noise1.inoise_full
set wr_singlescale
set wr_vecnames
wrdata noise.dat inoise_full inoise_nodet
.endc
.end
