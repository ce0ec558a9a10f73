model pair bench: output current of the pair against a DC offset at GPR, loop opened at G
* g_op, the closed loop's GPR level, is set by the model bench

* supplies at the pins, test pin low
vsupply vdd 0 {vdd}
vsupplyo vddo 0 {vdd}
vtest test 0 0
rmeter det 0 1meg

* the blocks of lna_top with GPR held by a source and GSH left to the level shifter
xcore in out vdd vddo 0 vbn vbp vcas vref vg1 gsh gpr lna_core
xbias vdd 0 vbn vbp vcas vref vg1 in lna_bias
xdet out test_gate det vdd 0 vbn lna_det
xdecap vdd vddo 0 lna_decap
xesd in out test det test_gate vdd 0 lna_esd
vgate gate_op 0 dc {g_op}
voffset gpr gate_op dc 0
vout out 0 dc {vdd}

* start the bias core from its working state
.nodeset v(xbias.nbias)=0.45 v(xbias.pmos_gate)=0.55

.control
set num_threads=1
option method=gear reltol=1e-4
dc voffset -0.3 0.3 0.005
let i_out = -i(vout)
set wr_singlescale
set wr_vecnames
wrdata pair.dat i_out
.endc
.end
