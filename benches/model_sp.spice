model sp bench: S-parameters of the Verilog-A model with package and board, 0.1 to 10 GHz
* the model card lna_fit is the model bench's fit at the corner
.include benches/package.spice
.include benches/board.spice
.include model_card.spice

* supplies and test pin
vsupply vdd_board 0 {vdd}
vsupplyo vddo_board 0 {vdd}
vtee tee 0 {vdd}
vtest test_board 0 0

* model on the amplifier's board
xpackage in_board out_board vdd_board vddo_board 0 test_board det_board in out vdd vddo vss test det package
xboard source load in_board out_board tee det_board board
nmodel in out vddo vss lna_fit
rvdd vdd vss 1meg
rtest test vss 1meg
rdet det vss 1meg

* ports
vport1 source 0 dc 0 ac 1 portnum 1 z0 50
vport2 load 0 dc 0 ac 1 portnum 2 z0 50

.control
set num_threads=1
option method=gear reltol=1e-4
sp lin 199 1e8 1e10
set wr_singlescale
set wr_vecnames
wrdata model_sp.dat S_1_1 S_2_1 S_1_2 S_2_2
sp lin 3 1.1e9 1.3e9
wrdata model_sp_1g2.dat S_1_1 S_2_1 S_1_2 S_2_2
.endc
.end
