startup bench: supply current after a 1 us ramp from zero against a forced start, TEST low
.include circuits/lna_top.spice
.include benches/package.spice
.include benches/board.spice

* supplies ramp from start_share of vdd, zero for the ramp run and one for the forced start
.param start_share=0
vsupply vdd_board 0 pwl(0 {start_share*vdd} 1u {vdd})
vsupplyo vddo_board 0 pwl(0 {start_share*vdd} 1u {vdd})
vtee tee 0 pwl(0 {start_share*vdd} 1u {vdd})
vtest test_board 0 0

* amplifier on its board, input at its dc block
rsource source 0 50
rload load 0 50
xpackage in_board out_board vdd_board vddo_board 0 test_board det_board in out vdd vddo vss test det package
xboard source load in_board out_board tee det_board board
xdut in out test det vdd vddo vss lna_top

* the forced start solves its operating point at the full supply, where the
* bias core has a second, zero-current solution; this starts it, G and IN from
* the working one
.nodeset v(xdut.xbias.nbias)=0.45 v(xdut.xbias.pmos_gate)=0.55 v(xdut.g)=0.8 v(in)=0.55

.control
set num_threads=1
option method=gear reltol=1e-4
save vsupply#branch vsupplyo#branch vtee#branch vdd_board

* ramp from zero, sampled 3.5 us after the ramp ends
tran 2n 5u 0 10n
let idd = -(vsupply#branch + vsupplyo#branch + vtee#branch)
meas tran idd_ramp avg idd from=4.5u to=5u
meas tran supply avg v(vdd_board) from=4.5u to=5u
set wr_singlescale
set wr_vecnames
wrdata startup.dat idd

* forced start from the full-supply operating point
alterparam start_share=1
reset
tran 2n 1u 0 10n
let idd = -(vsupply#branch + vsupplyo#branch + vtee#branch)
meas tran idd_forced avg idd from=0.5u to=1u

let idd_ratio = tran1.idd_ramp/idd_forced
let p_mw = 1000*tran1.supply*tran1.idd_ramp
echo "idd_ratio = $&idd_ratio"
echo "p_mw = $&p_mw"
.endc
.end
