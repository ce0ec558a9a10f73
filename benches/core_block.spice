lna_core block testbench: output tail split between OUT and VDDO
.include circuits/lna_bias.spice

* supplies ramp from zero so the bias block starts up, OUT through its bias-tee inductor
vsupply vdd 0 pwl(0 0 1u {vdd})
vtee tee 0 pwl(0 0 1u {vdd})
vsupplyo vddo 0 pwl(0 0 1u {vdd})
ltee tee out 1u

* input returned through the dc block and source, output to its load
cblock_in in source 100p
rsource source 0 50
cblock_out out load 100p
rload load 0 50

xbias vdd 0 vbn vbp vcas vref vg1 in lna_bias
xcore in out vdd vddo 0 vbn vbp vcas vref vg1 g g lna_core

.control
set num_threads=1
option method=gear reltol=1e-4
save vtee#branch vsupplyo#branch

* split read 3 us after the ramp ends
tran 2n 4u 0 10n
meas tran iout avg vtee#branch from=3.5u to=4u
meas tran ivddo avg vsupplyo#branch from=3.5u to=4u
let out_share_pct = 100*iout/(iout + ivddo)
echo out_share_pct = $&out_share_pct
.endc

.end
