model open-loop bench: the core with GSH and GPR apart, driven at IN, GPR, OUT and GSH in turn
* cells, corner and netlist come from the model bench's header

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

* drives
* a 1 kH choke closes G at DC only and 1 F couplers pass the drives at AC
* only, so the operating point is the closed loop's and the AC runs see the loop open
.param drive_in=0 drive_g=0 drive_out=0 drive_gsh=0
vin drive_in_node 0 dc 0 ac {drive_in}
cin drive_in_node in 1
lgate gsh gpr 1k
vgpr drive_g_node 0 dc 0 ac {drive_g}
cgpr drive_g_node gpr 1
igsh 0 gsh dc 0 ac {drive_gsh}
vout out 0 dc {vdd} ac {drive_out}

* start the bias core from its working state
.nodeset v(xbias.nbias)=0.45 v(xbias.pmos_gate)=0.55

.control
set num_threads=1
option method=gear reltol=1e-4
op
print v(gpr) v(in) v(xcore.s) v(xcore.x) v(xcore.a) v(gsh)
echo "g_op = $&v(gpr)"
echo "in_op = $&v(in)"
set wr_singlescale
set wr_vecnames
alterparam drive_in=1
reset
ac dec 20 1e7 1e10
let i_in = -i(vin)
let i_out = -i(vout)
let i_vddo = -i(vsupplyo)
let i_gpr = -i(vgpr)
let v_s = v(xcore.s)
let v_x = v(xcore.x)
let v_a = v(xcore.a)
let v_gsh = v(gsh)
wrdata open_in.dat i_in i_out i_vddo i_gpr v_s v_x v_a v_gsh
alterparam drive_in=0
alterparam drive_g=1
reset
ac dec 20 1e7 1e10
let i_in = -i(vin)
let i_out = -i(vout)
let i_vddo = -i(vsupplyo)
let i_gpr = -i(vgpr)
let v_s = v(xcore.s)
let v_x = v(xcore.x)
let v_a = v(xcore.a)
let v_gsh = v(gsh)
wrdata open_gpr.dat i_in i_out i_vddo i_gpr v_s v_x v_a v_gsh
alterparam drive_g=0
alterparam drive_out=1
reset
ac dec 20 1e7 1e10
let i_in = -i(vin)
let i_out = -i(vout)
let i_vddo = -i(vsupplyo)
let i_gpr = -i(vgpr)
let v_s = v(xcore.s)
let v_x = v(xcore.x)
let v_a = v(xcore.a)
let v_gsh = v(gsh)
wrdata open_out.dat i_in i_out i_vddo i_gpr v_s v_x v_a v_gsh
alterparam drive_out=0
alterparam drive_gsh=1
reset
ac dec 20 1e7 1e10
let i_in = -i(vin)
let i_out = -i(vout)
let i_vddo = -i(vsupplyo)
let i_gpr = -i(vgpr)
let v_s = v(xcore.s)
let v_x = v(xcore.x)
let v_a = v(xcore.a)
let v_gsh = v(gsh)
wrdata open_gsh.dat i_in i_out i_vddo i_gpr v_s v_x v_a v_gsh
.endc
.end
