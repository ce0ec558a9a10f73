model tone bench: the Verilog-A model with package and board, one or two tones from 50 ohm
* tone_dbm is the available power of each tone, second_tone 0 or 1
.include benches/package.spice
.include benches/board.spice
.include model_card.spice

* supplies and test pin
vsupply vdd_board 0 {vdd}
vsupplyo vddo_board 0 {vdd}
vtee tee 0 {vdd}
vtest test_board 0 0

* tones at 1.2 and 1.22 GHz, emf peak sqrt(8 x 50 ohm x P) each
.param tone_dbm=-40 second_tone=1
.param emf_peak={sqrt(8 * 50 * 1e-3 * pwr(10, tone_dbm / 10))}
vtone1 emf mid dc 0 sin(0 {emf_peak} 1.2e9)
vtone2 mid 0 dc 0 sin(0 {emf_peak * second_tone} 1.22e9)
rsource emf source 50
rload load 0 50

* model on the amplifier's board
xpackage in_board out_board vdd_board vddo_board 0 test_board det_board in out vdd vddo vss test det package
xboard source load in_board out_board tee det_board board
nmodel in out vddo vss lna_fit
rvdd vdd vss 1meg
rtest test vss 1meg
rdet det vss 1meg

.control
set num_threads=1
option method=gear reltol=1e-4
save load
tran 5p 400n 0 5p
let out = v(load)
set wr_singlescale
set wr_vecnames
wrdata tone.dat out
.endc
.end
