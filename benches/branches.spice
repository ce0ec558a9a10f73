branches bench: DC current of each branch of lna_top, TEST low, no signal
* devices are read by their schematic names, so this bench runs with --schematic
.include circuits/lna_top.spice

* supplies at the pins, OUT held by the bias tee's supply
vsupply vdd 0 {vdd}
vsupplyo vddo 0 {vdd}
vtee out 0 {vdd}
vtest test 0 0
rmeter det 0 1meg
xdut in out test det vdd vddo 0 lna_top

* start the bias core from its working state
.nodeset v(xdut.xbias.nbias)=0.45 v(xdut.xbias.pmos_gate)=0.55

.control
set num_threads=1
option method=gear reltol=1e-4
op
let input_stage_ma = 1000*@n.xdut.xcore.xm1.nsg13_lv_nmos[ids]
let output_tail_ma = 1000*@n.xdut.xcore.xm7.nsg13_lv_nmos[ids]
let replica_tail_ma = 1000*@n.xdut.xcore.xm8.nsg13_lv_nmos[ids]
let fold_source_ma = 1000*@n.xdut.xcore.xm10.nsg13_lv_pmos[ids]
let shunt_source_ma = 1000*@n.xdut.xcore.xm12.nsg13_lv_pmos[ids]
let bleed_ma = 1000*@n.xdut.xcore.xm13.nsg13_lv_pmos[ids]
let references_ma = 1000*(@n.xdut.xcore.xmbd.nsg13_lv_pmos[ids] + @n.xdut.xcore.xm12d.nsg13_lv_pmos[ids])
let vdd_ma = -1000*i(vsupply)
let vddo_ma = -1000*i(vsupplyo)
let out_ma = -1000*i(vtee)
let bias_and_detector_ma = vdd_ma - input_stage_ma - fold_source_ma - shunt_source_ma - bleed_ma - references_ma
let total_mw = {vdd}*(vdd_ma + vddo_ma + out_ma)
echo "input_stage_ma = $&input_stage_ma"
echo "output_tail_ma = $&output_tail_ma"
echo "replica_tail_ma = $&replica_tail_ma"
echo "fold_source_ma = $&fold_source_ma"
echo "shunt_source_ma = $&shunt_source_ma"
echo "bleed_ma = $&bleed_ma"
echo "references_ma = $&references_ma"
echo "bias_and_detector_ma = $&bias_and_detector_ma"
echo "vdd_ma = $&vdd_ma"
echo "vddo_ma = $&vddo_ma"
echo "out_ma = $&out_ma"
echo "total_mw = $&total_mw"
.endc
.end
