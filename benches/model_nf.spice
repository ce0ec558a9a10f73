model noise-figure bench: the Verilog-A model with package and board, 50 ohm source held at 290 K
* source and load resistors are noiseless, so F = 1 + e^2/(4 k 290 K 50 ohm)
.include benches/package.spice
.include benches/board.spice
.include model_card.spice

* supplies and test pin
vsupply vdd_board 0 {vdd}
vsupplyo vddo_board 0 {vdd}
vtee tee 0 {vdd}
vtest test_board 0 0

* model on the amplifier's board
vsource emf 0 dc 0 ac 1
rsource emf source 50 noisy=0
rload load 0 50 noisy=0
xpackage in_board out_board vdd_board vddo_board 0 test_board det_board in out vdd vddo vss test det package
xboard source load in_board out_board tee det_board board
nmodel in out vddo vss lna_fit
rvdd vdd vss 1meg noisy=0
rtest test vss 1meg noisy=0
rdet det vss 1meg noisy=0

.control
set num_threads=1
noise v(load) vsource lin 27 0.4e9 1.7e9
setplot noise1
let inoise = inoise_spectrum
set wr_singlescale
set wr_vecnames
wrdata model_nf.dat inoise
.endc
.end
