lna_bias block testbench
.include circuits/lna_bias.spice

* supply ramp
vsupply vdd 0 dc {vdd} pwl(0 0 1u {vdd})

xbias vdd 0 vbn vbp vcas vref vg1 ins lna_bias

* core decoupling on the bias lines
xcref vref 0 cap_cmim w=60u l=60u
xcg1a vg1 0 cap_cmim w=71u l=71u ; 7.5 pF, half of the core's 15 pF on vg1
xcg1b vg1 0 cap_cmim w=71u l=71u ; second half, inside the kit's 75 um MIM limit
xccas vcas 0 cap_cmim w=30u l=30u
xcbp vbp vdd cap_cmim w=30u l=30u
xcbn vbn 0 cap_cmim w=30u l=30u

* amplifier for the rd2 load
* A second core and bias, wired as in lna_top on a supply that follows vdd, set
* the DC current that RD2 draws from VG1 at this corner, and the buffer's
* reference input follows that amplifier's IN.
esupply_amp vdd_amp 0 vdd 0 1
eins ins ins_hold in_amp 0 1
vins_hold ins_hold 0 0
ltee_amp vdd_amp out_amp 1u
cblock_out_amp out_amp load_amp 100p
rload_amp load_amp 0 50
cblock_in_amp in_amp source_amp 100p
rsource_amp source_amp 0 50
xbias_amp vdd_amp 0 vbn_amp vbp_amp vcas_amp vref_amp vg1_amp in_amp lna_bias
vg1meter_amp vg1_amp vg1_core 0
xcore_amp in_amp out_amp vdd_amp vdd_amp 0 vbn_amp vbp_amp vcas_amp vref_amp vg1_core g_amp g_amp lna_core

* vg1 load
* The amplifier's RD2 current is copied onto vg1 by a CCCS, and the load steps
* add to it. RD2 itself is left out, because it damps the buffer and the
* decoupling alone is the harder load.
vg1meter vg1 vg1_load 0
frd2 vg1_load 0 vg1meter_amp 1
iload vg1_load 0 dc 0 pwl(0 0 1 0)

* core reference devices, own supply, as current probes
vprobe vdd_probe 0 {vdd}
vtail tail_drain 0 0.2
xmtail tail_drain vbn 0 0 sg13_lv_nmos w=10u l=0.5u ng=2 ad=3.4p as=3.4p pd=21.36u ps=21.36u
edrain drain_set 0 vbp 0 1
vpref drain_set pmos_drain 0
xmpref pmos_drain vbp pmos_source vdd_probe sg13_lv_pmos w=4u l=0.26u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
xrpref vdd_probe pmos_source 0 rppd w=0.5u l=1.65u

* the operating points start the bias core from its working state, because a
* bare one can settle on the core's zero-current solution
.nodeset v(xbias.nbias)=0.45 v(xbias.pmos_gate)=0.55

.option method=gear reltol=1e-4

.control
set num_threads=1
set rndseed=1
save vbn vbp vcas vref vg1 vdd in_amp i(vsupply) i(vtail) i(vpref) i(vg1meter_amp)
save @n.xbias.xmunit.nsg13_lv_nmos[ids] @n.xbias.xmstart.nsg13_lv_nmos[ids]
save @n.xbias.xmpullup_out.nsg13_lv_pmos[ids]

* supply ramp start-up
tran 2n 8u 0 5n
meas tran vdd_initial find v(vdd) at=0
meas tran iunit_initial find @n.xbias.xmunit.nsg13_lv_nmos[ids] at=0
meas tran vbn_v avg v(vbn) from=7.5u to=8u
meas tran vbp_v avg v(vbp) from=7.5u to=8u
meas tran vcas_v avg v(vcas) from=7.5u to=8u
meas tran vref_v avg v(vref) from=7.5u to=8u
meas tran vg1_v avg v(vg1) from=7.5u to=8u
meas tran isupply avg i(vsupply) from=7.5u to=8u
meas tran itail avg i(vtail) from=7.5u to=8u
meas tran ipref avg i(vpref) from=7.5u to=8u
meas tran iunit avg @n.xbias.xmunit.nsg13_lv_nmos[ids] from=7.5u to=8u
meas tran istart avg @n.xbias.xmstart.nsg13_lv_nmos[ids] from=7.5u to=8u
meas tran ibuffer avg @n.xbias.xmpullup_out.nsg13_lv_pmos[ids] from=7.5u to=8u
meas tran ird2 avg i(vg1meter_amp) from=7.5u to=8u
meas tran in_level avg v(in_amp) from=7.5u to=8u

* last time each line is outside 1 % of its final value
let outside = abs(v(vbn)/vbn_v - 1) gt 0.01
let settle_vbn = vecmax(time*outside)
let outside = abs(v(vbp)/vbp_v - 1) gt 0.01
let settle_vbp = vecmax(time*outside)
let outside = abs(v(vcas)/vcas_v - 1) gt 0.01
let settle_vcas = vecmax(time*outside)
let outside = abs(v(vref)/vref_v - 1) gt 0.01
let settle_vref = vecmax(time*outside)
let outside = abs(v(vg1)/vg1_v - 1) gt 0.01
let settle_vg1 = vecmax(time*outside)
let outside = abs(@n.xbias.xmunit.nsg13_lv_nmos[ids]/iunit - 1) gt 0.01
let settle_core = vecmax(time*outside)
let settles = vector(6)
let settles[0] = settle_vbn
let settles[1] = settle_vbp
let settles[2] = settle_vcas
let settles[3] = settle_vref
let settles[4] = settle_vg1
let settles[5] = settle_core
let startup_us = 1e6*vecmax(settles)

let vbn_mv = 1000*vbn_v
let vbp_mv = 1000*vbp_v
let vcas_mv = 1000*vcas_v
let vref_mv = 1000*vref_v
let vg1_mv = 1000*vg1_v
let supply_ua = -1e6*isupply
let core_branch_ua = 1e6*iunit
let vbn_mirror_ua = -1e6*itail
let vbp_mirror_ua = -1e6*ipref
let start_leak_na = 1e9*abs(istart)
let vg1_buffer_ua = 1e6*abs(ibuffer)
let vg1_load_ua = 1e6*ird2
let initial_vdd_mv = 1000*vdd_initial
let initial_core_ua = 1e6*iunit_initial
echo initial_vdd_mv = $&initial_vdd_mv
echo initial_core_ua = $&initial_core_ua
echo vbn_mv = $&vbn_mv
echo vbp_mv = $&vbp_mv
echo vcas_mv = $&vcas_mv
echo vref_mv = $&vref_mv
echo vg1_mv = $&vg1_mv
echo supply_ua = $&supply_ua
echo core_branch_ua = $&core_branch_ua
echo vbn_mirror_ua = $&vbn_mirror_ua
echo vbp_mirror_ua = $&vbp_mirror_ua
echo start_leak_na = $&start_leak_na
echo startup_us = $&startup_us
echo vg1_buffer_ua = $&vg1_buffer_ua
echo vg1_load_ua = $&vg1_load_ua
set ramp_supply = $&supply_ua
set ramp_core = $&core_branch_ua

* amplifier held
* The amplifier is switched off for the analyses below and its IN level and RD2
* current are held, because an operating point of the whole amplifier can fail
* to converge at the cold corners.
let source_load = ird2 + 100u
let sink_load = ird2 - 100u
let step_load = ird2 + 20u
set rd2_load = $&ird2
set source_load = $&source_load
set sink_load = $&sink_load
set step_load = $&step_load
alter esupply_amp gain = 0
alter eins gain = 0
alter frd2 gain = 0
alter vins_hold dc = $&in_level
alter iload dc = $rd2_load
alter @iload[pwl] = [ 0 $rd2_load 1 $rd2_load ]

* forced start from the operating point
op
let forced_supply_ua = -1e6*i(vsupply)
let forced_core_branch_ua = 1e6*@n.xbias.xmunit.nsg13_lv_nmos[ids]
let forced_vg1_mv = 1000*v(vg1)
let supply_mismatch = abs(forced_supply_ua/$ramp_supply - 1)
let core_mismatch = abs(forced_core_branch_ua/$ramp_core - 1)
let forced_mismatch_pct = 100*max(supply_mismatch, core_mismatch)
set forced_vg1 = $&forced_vg1_mv
echo forced_supply_ua = $&forced_supply_ua
echo forced_core_branch_ua = $&forced_core_branch_ua
echo forced_vg1_mv = $&forced_vg1_mv
echo forced_mismatch_pct = $&forced_mismatch_pct

* vg1 load steps
* 20 uA is drawn from vg1 with 2 ns edges and released 1 us later. The
* overshoot is the rebound beyond the settled level over the first excursion
* from it, which for a second-order loop equals its step overshoot. Then 100 uA
* is drawn and 100 uA pushed in, each for 1 us after a 100 ns ramp. These run
* in the transient, because an operating point with the current pushed in can
* settle where the bias core is off.
* The supply is held at its level, because a new tran replays the ramp from zero.
let supply_level = v(vdd)
alter @vsupply[pwl] = [ 0 $&supply_level 1 $&supply_level ]
alter @iload[pwl] = [ 0 $rd2_load 100n $rd2_load 102n $step_load 1100n $step_load 1102n $rd2_load 2100n $rd2_load 2200n $source_load 3200n $source_load 3300n $sink_load 4300n $sink_load ]
tran 0.2n 4.3u 0 1n
meas tran settled_drawn avg v(vg1) from=0.9u to=1.1u
meas tran settled_released avg v(vg1) from=1.9u to=2.1u
meas tran dip_time min_at v(vg1) from=100n to=1.1u
meas tran dip min v(vg1) from=100n to=1.1u
meas tran dip_rebound max v(vg1) from=$&dip_time to=1.1u
meas tran rise_time max_at v(vg1) from=1.1u to=2.1u
meas tran rise max v(vg1) from=1.1u to=2.1u
meas tran rise_rebound min v(vg1) from=$&rise_time to=2.1u
meas tran settled_source avg v(vg1) from=3.0u to=3.2u
meas tran settled_sink avg v(vg1) from=4.1u to=4.3u
let vg1_source_shift_mv = 1000*settled_source - $forced_vg1
let vg1_sink_shift_mv = 1000*settled_sink - $forced_vg1
echo vg1_source_shift_mv = $&vg1_source_shift_mv
echo vg1_sink_shift_mv = $&vg1_sink_shift_mv
let draw_overshoot = (dip_rebound - settled_drawn)/(settled_drawn - dip)
let release_overshoot = (settled_released - rise_rebound)/(rise - settled_released)
let vg1_overshoot_pct = 100*max(0, max(draw_overshoot, release_overshoot))
let vg1_step_dip_mv = 1000*(settled_drawn - dip)
let vg1_step_rise_mv = 1000*(rise - settled_released)
echo vg1_step_dip_mv = $&vg1_step_dip_mv
echo vg1_step_rise_mv = $&vg1_step_rise_mv
echo vg1_overshoot_pct = $&vg1_overshoot_pct
.endc

.end
