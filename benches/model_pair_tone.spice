model pair tone bench: two tones at GPR with IN, GPR and OUT held, loop opened at G
* cells, corner and netlist come from the model bench's header; g_op and in_op,
* the closed loop's GPR and IN levels, are set by the model bench

* supplies at the pins, test pin low
vsupply vdd 0 {vdd}
vsupplyo vddo 0 {vdd}
vtest test 0 0
rmeter det 0 1meg

* the blocks of lna_top with the G join opened
xcore in out vdd vddo 0 vbn vbp vcas vref vg1 gsh gpr lna_core
xbias vdd 0 vbn vbp vcas vref vg1 in lna_bias
xdet out test_gate det vdd 0 vbn lna_det
xdecap vdd vddo 0 lna_decap
xesd in out test det test_gate vdd 0 lna_esd

* holds at the closed loop's levels
* IN and GPR are held by sources at their closed-loop levels rather than through
* large capacitors, whose currents would drown the products in integration error
.param tone_amp=0.02
vgate1 gpr gate_mid dc {g_op} sin({g_op} {tone_amp} 1.2e9)
vgate2 gate_mid 0 dc 0 sin(0 {tone_amp} 1.22e9)
vin in 0 dc {in_op}
vout out 0 dc {vdd}

* start the bias core from its working state
.nodeset v(xbias.nbias)=0.45 v(xbias.pmos_gate)=0.55

* the tones and their products are whole multiples of the 20 MHz beat, so the
* last 100 ns hold two beat periods after 50 ns for the holds to settle
.control
set num_threads=1
option method=gear reltol=1e-4
save vout#branch vin#branch vsupplyo#branch gpr in gsh xcore.s xcore.x xcore.a
tran 5p 150n 0 5p
let i_out = -vout#branch
let i_vddo = -vsupplyo#branch
let i_in = -vin#branch
let v_in = v(in)
let v_gpr = v(gpr)
let v_s = v(xcore.s)
let v_x = v(xcore.x)
let v_a = v(xcore.a)
let v_gsh = v(gsh)
set wr_singlescale
set wr_vecnames
wrdata pair_tone.dat i_out i_vddo i_in v_in v_gpr v_s v_x v_a v_gsh
.endc
.end
