loop bench: loop gain at node G by double injection, package and board included
.include benches/package.spice
.include benches/board.spice

* supplies and test pin
vsupply vdd_board 0 {vdd}
vsupplyo vddo_board 0 {vdd}
vtee tee 0 {vdd}
vtest test_board 0 0
rsource source 0 50
rload load 0 50
xpackage in_board out_board vdd_board vddo_board 0 test_board det_board in out vdd vddo vss test det package
xboard source load in_board out_board tee det_board board

* lna_top with the G join opened for the probe
* both loops pass G, so one probe sees the whole feedback
xcore in out vdd vddo vss vbn vbp vcas vref vg1 gshift gpair lna_core
xbias vdd vss vbn vbp vcas vref vg1 in lna_bias
xdet out test_gate det vdd vss vbn lna_det
xdecap vdd vddo vss lna_decap
xesd in out test det test_gate vdd vss lna_esd

* probe: series voltage then shunt current
vprobe gshift gpair dc 0 ac {probe_v}
iprobe 0 gshift dc 0 ac {probe_i}
.param probe_v=1 probe_i=0

* start the bias core, G and IN from their working state
.nodeset v(xbias.nbias)=0.45 v(xbias.pmos_gate)=0.55 v(gshift)=0.8 v(in)=0.55

.control
set num_threads=1
option method=gear reltol=1e-4
ac dec 40 1e6 2e10
let return_ratio_v = -v(gshift)/v(gpair)
alterparam probe_v=0
alterparam probe_i=1
reset
ac dec 40 1e6 2e10
let forward_current = i(vprobe)
let return_ratio_i = (1 - forward_current)/forward_current
let rv = ac1.return_ratio_v
let loop_gain = (rv*return_ratio_i - 1)/(rv + return_ratio_i + 2)
set wr_singlescale
set wr_vecnames
wrdata loop.dat loop_gain
.endc
.end
