model noise bench: noise of the closed-loop core referred to a shorted and to an open input
* the output is loaded by a noiseless 50 ohm, as the board's load

* supplies at the pins, test pin low
vsupply vdd 0 {vdd}
vsupplyo vddo 0 {vdd}
vtest test 0 0
rmeter det 0 1meg

* lna_top's blocks
xcore in out vdd vddo 0 vbn vbp vcas vref vg1 g g lna_core
xbias vdd 0 vbn vbp vcas vref vg1 in lna_bias
xdet out test_gate det vdd 0 vbn lna_det
xdecap vdd vddo 0 lna_decap
xesd in out test det test_gate vdd 0 lna_esd

* output held at vdd by a choke, load coupled by 1 F
lfeed vdd out 1k
cload out load 1
rload load 0 50 noisy=0

* input drives
* a voltage drive through 1 F shorts IN at AC, and a current drive leaves it open;
* each is switched in by its own parameter so the other leaves no path
.param short_in=1
vin drive 0 dc 0 ac 1
cin drive in {short_in}
iin 0 in dc 0 ac 1

* start the bias core from its working state
.nodeset v(xbias.nbias)=0.45 v(xbias.pmos_gate)=0.55

.control
set num_threads=1
option method=gear reltol=1e-4
noise v(load) vin lin 14 0.4e9 1.7e9
setplot noise1
let vn = inoise_spectrum
alterparam short_in=1e-18
reset
noise v(load) iin lin 14 0.4e9 1.7e9
setplot noise3
let in = inoise_spectrum
let vn = noise1.vn
set wr_singlescale
set wr_vecnames
wrdata noise.dat vn in
.endc
.end
