* board parts: dc blocks, output bias tee and the dc meter on det
* every part is noiseless, because the noise figure excludes the board
.subckt board source load in_board out_board supply det_board
cblock_in source in_board 100p
cblock_out out_board load 100p
ltee supply out_board 1u
rmeter det_board 0 1meg noisy=0
cmeter det_board 0 10p
.ends board
