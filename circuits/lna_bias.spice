.subckt lna_bias VDD VSS VBN VBP VCAS VREF VG1 INS

* beta multiplier
xmpdiode pmos_gate pmos_gate VDD VDD sg13_lv_pmos w=32u l=0.5u ng=4 ad=8.16p as=8.16p pd=50.04u ps=50.04u ; 12.5 uA per finger, low overdrive leaves the copies headroom
xmpmirror cascode_gate pmos_gate VDD VDD sg13_lv_pmos w=32u l=0.5u ng=4 ad=8.16p as=8.16p pd=50.04u ps=50.04u ; matches the diode, 50 uA
xrcascode cascode_gate nbias VSS rppd w=1u l=17u ; sets the cascode gate so the unit drain sits near 0.2 V
xmcascode1 nbias cascode_gate drain1 VSS sg13_lv_nmos w=5u l=0.5u ng=1 ad=1.7p as=1.7p pd=10.68u ps=10.68u ; same finger as the unit, so its gate-source drop tracks
xmunit drain1 nbias VSS VSS sg13_lv_nmos w=5u l=0.5u ng=1 ad=1.7p as=1.7p pd=10.68u ps=10.68u ; one tail finger at 50 uA, so nbias is the vbn level
xmcascode4 pmos_gate cascode_gate drain4 VSS sg13_lv_nmos w=20u l=0.5u ng=4 ad=5.1p as=5.1p pd=32.04u ps=32.04u ; four times the unit cascode
xmwide drain4 nbias source4 VSS sg13_lv_nmos w=20u l=0.5u ng=4 ad=5.1p as=5.1p pd=32.04u ps=32.04u ; four unit fingers
xrdegen source4 VSS VSS rppd w=2u l=15u ; sets the core current to 50 uA per branch
xwpmos_gate pmos_gate VSS cparasitic c=10f
xwcascode_gate cascode_gate VSS cparasitic c=5f
xwnbias nbias VSS cparasitic c=10f

* start-up
xmpullup startup VSS VDD VDD sg13_lv_pmos w=0.5u l=10u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u ; weak pull-up, 1 to 3 uA
xmsense startup nbias VSS VSS sg13_lv_nmos w=2u l=1u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u ; outweighs the pull-up once the core passes about a tenth of its current
xmstart pmos_gate startup VSS VSS sg13_lv_nmos w=1u l=0.5u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u ; pulls the pmos gate down while the core is off
xwstartup startup VSS cparasitic c=3f

* vbp
* the core's pmos units (4u/0.26u at 100 uA) each sit on 1 kohm of rppd, so the
* diode, half a unit at half its current, sits on twice that
xmpbias vbp_raw vbp_raw vbp_source VDD sg13_lv_pmos w=2u l=0.26u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u ; half a core unit at half its current
xrpbias VDD vbp_source VSS rppd w=0.5u l=3.6u ; 2 kohm, 0.1 V like the core units
xmnbias vbp_raw nbias VSS VSS sg13_lv_nmos w=5u l=0.5u ng=1 ad=1.7p as=1.7p pd=10.68u ps=10.68u ; one tail finger, 50 uA
xrvbp vbp_raw VBP VSS rppd w=0.5u l=38u ; 20 kohm filter
xcvbp VBP VDD cap_cmim w=36u l=36u ; 2 pF, returned to the pmos sources
xwvbp_raw vbp_raw VSS cparasitic c=5f

* vbn
xrvbn nbias VBN VSS rppd w=0.5u l=38u ; 20 kohm filter
xcvbn VBN VSS cap_cmim w=36u l=36u ; 2 pF

* vcas
* fed from a copy of the low-overdrive mirror so that vcas holds the input device's
* drain near 0.2 V above its source and does not rise with the supply
xmpcas vcas_raw pmos_gate VDD VDD sg13_lv_pmos w=32u l=0.5u ng=4 ad=8.16p as=8.16p pd=50.04u ps=50.04u ; 50 uA
xmcas vcas_raw vcas_raw vcas_source VSS sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u ; one um of the cascode near its current density
xrcas vcas_source VSS VSS rppd w=1u l=15.9u ; 4.2 kohm, 0.21 V
xrvcas vcas_raw VCAS VSS rppd w=0.5u l=38u ; 20 kohm filter
xcvcas VCAS VSS cap_cmim w=26u l=26u ; 1 pF
xwvcas_raw vcas_raw VSS cparasitic c=5f

* vref
xmpref vref_raw pmos_gate VDD VDD sg13_lv_pmos w=64u l=0.5u ng=8 ad=12.16p as=14.56p pd=67.04u ps=83.64u ; 100 uA
xmref vref_raw vref_raw vref_source VSS sg13_lv_nmos w=8u l=0.13u ng=4 ad=1.52p as=2.12p pd=9.52u ps=14.12u ; four pair fingers, area for a small offset
xrref vref_source VSS VSS rppd w=2u l=17.4u ; 2.27 kohm, 0.23 V, stands in for the tail at the diode's lower current density
xrvref vref_raw VREF VSS rppd w=0.5u l=38u ; 20 kohm filter
xcvref VREF VSS cap_cmim w=26u l=26u ; 1 pF
xwvref_raw vref_raw VSS cparasitic c=5f

* vg1 reference
* VG1 is centred on IN's own DC level, which the shunt loop holds equal to X's,
* so RD2 carries no standing current into the buffer whatever the corner; a
* replica of M1 missed IN by 14 to 24 mV, which RD2 turned into 84 to 138 uA
xrg1f INS g1_ref VSS rppd w=0.5u l=95u ; 50 kohm, with the 2 pF a 100 ns filter that keeps the band off the reference and loads IN by 0.004 dB of NF
xcg1f g1_ref VSS cap_cmim w=36u l=36u ; 2 pF

* vg1 buffer
xmtail buffer_tail nbias VSS VSS sg13_lv_nmos w=1.75u l=0.5u ng=1 ad=0.595p as=0.595p pd=4.18u ps=4.18u ; 15 uA, low gm keeps the miller cap small
xmsensea buffer_mirror g1_drive buffer_tail VSS sg13_lv_nmos w=40u l=1u ng=4 ad=10.2p as=10.2p pd=62.04u ps=62.04u ; weak inversion for a low V_GS that leaves the tail saturated, area for offset
xmsenseb buffer_out1 g1_ref buffer_tail VSS sg13_lv_nmos w=40u l=1u ng=4 ad=10.2p as=10.2p pd=62.04u ps=62.04u ; matches xmsensea
xmpload buffer_mirror buffer_mirror VDD VDD sg13_lv_pmos w=8u l=1u ng=2 ad=2.72p as=2.72p pd=17.36u ps=17.36u ; wide for a V_SG that leaves the pair saturated at 1.08 V, long for gain
xmpcopy buffer_out1 buffer_mirror VDD VDD sg13_lv_pmos w=8u l=1u ng=2 ad=2.72p as=2.72p pd=17.36u ps=17.36u ; matches xmpload
xmpullup_out g1_drive buffer_out1 VDD VDD sg13_lv_pmos w=168u l=1u ng=21 ad=29.92p as=29.92p pd=183.48u ps=183.48u ; 150 uA, 21 times the mirror load at 21 times its current, so both input drains sit alike
xrsink g1_drive VSS VSS rppd w=1u l=14u ; 3.7 kohm, 150 uA at the VG1 level, of which a 100 uA push into VG1 leaves a third. A sink fed from nbias fails to converge on the whole amplifier at the cold corners.
xccomp buffer_out1 comp_zero cap_cmim w=58u l=58u ; 5 pF miller compensation, crossover near 5 MHz against the 20 pF on vg1
xrzero comp_zero g1_drive VSS rppd w=0.5u l=4.6u ; 2.5 kohm, puts the miller zero in the left half-plane near the load pole
xrvg1 g1_drive VG1 VSS rppd w=20u l=0.6u ; 11 ohm filter, inside the 100 ohm load budget
xcvg1 VG1 VSS cap_cmim w=58u l=58u ; 5 pF
xwbuffer_tail buffer_tail VSS cparasitic c=5f
xwbuffer_mirror buffer_mirror VSS cparasitic c=5f
xwbuffer_out1 buffer_out1 VSS cparasitic c=5f
xwcomp_zero comp_zero VSS cparasitic c=5f
xwg1_drive g1_drive VSS cparasitic c=10f

.ends lna_bias
