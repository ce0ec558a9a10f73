lna_det block testbench
.include circuits/lna_det.spice

* supply and bias line
vsupply vdd 0 {vdd}
iref 0 vbn 100u
xmref vbn vbn 0 0 sg13_lv_nmos w=10u l=0.5u ng=2 ad=3p as=3p pd=21.2u ps=21.2u

* test pad
vtest test_drive 0 {vdd}
ltest test_drive test_wire 1n
rtest test_wire test 0.377
ctest test 0 80f

* rf tone, 1 dB steps every 450 ns after a 900 ns start
* the envelope steps land on zero crossings of the 1.2 GHz carrier, so no phase jump is added.
vamp amp 0 pwl(0 0.039811 900n 0.039811 900.01n 0.044668 1350n 0.044668 1350.01n 0.050119
+ 1800n 0.050119 1800.01n 0.056234 2250n 0.056234 2250.01n 0.063096 2700n 0.063096
+ 2700.01n 0.070795 3150n 0.070795 3150.01n 0.079433 3600n 0.079433)
brf rf_source 0 v = 1.2 + v(amp)*sin(2*pi*1.2g*time)
vrfac rf_source rf_series dc 0 ac 1
rsource rf_series rf 25

xdet rf test det vdd 0 vbn lna_det

* det pad, bond wire and meter
cpad det 0 80f
lbond det det_wire 1n
rbond det_wire det_meter 0.377
rmeter det_meter 0 1meg
cmeter det_meter 0 10p
iprobe 0 det dc 0 ac 0

.option method=gear reltol=1e-4

.control
set num_threads=1
set rndseed=1
set wr_singlescale
set wr_vecnames

* test mode
tran 20p 3600n 0 20p
let det = v(det_meter)
wrdata det.dat det

meas tran level0 avg v(det_meter) from=850n to=900n
meas tran level1 avg v(det_meter) from=1300n to=1350n
meas tran level2 avg v(det_meter) from=1750n to=1800n
meas tran level3 avg v(det_meter) from=2200n to=2250n
meas tran level4 avg v(det_meter) from=2650n to=2700n
meas tran level5 avg v(det_meter) from=3100n to=3150n
meas tran level6 avg v(det_meter) from=3550n to=3600n
meas tran itest avg i(vsupply) from=3100n to=3600n

let step1 = level1 - level0
let step2 = level2 - level1
let step3 = level3 - level2
let step4 = level4 - level3
let step5 = level5 - level4
let step6 = level6 - level5
let steps = vector(6)
let steps[0] = step1
let steps[1] = step2
let steps[2] = step3
let steps[3] = step4
let steps[4] = step5
let steps[5] = step6
let slope_min = 1000*vecmin(steps)

* settling to 10 % of each step
let threshold = level1 - 0.1*step1
meas tran cross1 when v(det_meter)=$&threshold cross=last from=900n to=1350n
let threshold = level2 - 0.1*step2
meas tran cross2 when v(det_meter)=$&threshold cross=last from=1350n to=1800n
let threshold = level3 - 0.1*step3
meas tran cross3 when v(det_meter)=$&threshold cross=last from=1800n to=2250n
let threshold = level4 - 0.1*step4
meas tran cross4 when v(det_meter)=$&threshold cross=last from=2250n to=2700n
let threshold = level5 - 0.1*step5
meas tran cross5 when v(det_meter)=$&threshold cross=last from=2700n to=3150n
let threshold = level6 - 0.1*step6
meas tran cross6 when v(det_meter)=$&threshold cross=last from=3150n to=3600n
let settle = vector(6)
let settle[0] = cross1 - 900n
let settle[1] = cross2 - 1350n
let settle[2] = cross3 - 1800n
let settle[3] = cross4 - 2250n
let settle[4] = cross5 - 2700n
let settle[5] = cross6 - 3150n
let settle_max = 1e9*vecmax(settle)

let det_m33_mv = 1000*level0
let det_m32_mv = 1000*level1
let det_m31_mv = 1000*level2
let det_m30_mv = 1000*level3
let det_m29_mv = 1000*level4
let det_m28_mv = 1000*level5
let det_m27_mv = 1000*level6
let test_current_ua = -1e6*itest
echo det_m33_mv = $&det_m33_mv
echo det_m32_mv = $&det_m32_mv
echo det_m31_mv = $&det_m31_mv
echo det_m30_mv = $&det_m30_mv
echo det_m29_mv = $&det_m29_mv
echo det_m28_mv = $&det_m28_mv
echo det_m27_mv = $&det_m27_mv
echo slope_min_mv_per_db = $&slope_min
echo settle_max_ns = $&settle_max
echo test_current_ua = $&test_current_ua

* rf load in test mode
ac lin 1 1.2g 1.2g
let c_rf_test_ff = 1e15*imag(i(vrfac)/v(rf))/(2*pi*1.2g)
echo c_rf_test_ff = $&c_rf_test_ff

* output resistance in test mode
alter @vrfac[acmag] = 0
alter @iprobe[acmag] = 1
ac lin 1 1meg 1meg
let rout_ohm = mag(v(det))
echo rout_ohm = $&rout_ohm
alter @vrfac[acmag] = 1
alter @iprobe[acmag] = 0

* normal mode
* idle current from a short transient with the tone running, because a failed
* operating point falls back silently to a transient of its own
alter vtest dc = 0
tran 20p 300n 0 20p
meas tran idle avg i(vsupply) from=200n to=300n
meas tran det_idle avg v(det_meter) from=200n to=300n
let idle_current_ua = -1e6*idle
let det_idle_mv = 1000*det_idle
echo idle_current_ua = $&idle_current_ua
echo det_idle_mv = $&det_idle_mv
ac lin 1 1.2g 1.2g
let c_rf_normal_ff = 1e15*imag(i(vrfac)/v(rf))/(2*pi*1.2g)
echo c_rf_normal_ff = $&c_rf_normal_ff
.endc

.end
