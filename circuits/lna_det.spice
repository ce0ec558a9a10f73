.subckt lna_det RF TEST DET VDD VSS VBN

* test enable
xrtest TEST VSS VSS rppd w=0.5u l=96u b=1 ; 100 kohm, holds a floating pad low and loads the tester with 12 uA only
xinv1n enable_bar TEST VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.15p as=0.15p pd=1.6u ps=1.6u ; minimum inverter
xinv1p enable_bar TEST VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.3p as=0.3p pd=2.6u ps=2.6u ; twice the nmos for a centred threshold
xinv2n enable enable_bar VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.15p as=0.15p pd=1.6u ps=1.6u ; minimum inverter
xinv2p enable enable_bar VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.3p as=0.3p pd=2.6u ps=2.6u ; twice the nmos for a centred threshold
xcenable enable VSS cparasitic c=10f
xcenable_bar enable_bar VSS cparasitic c=10f

* reference leg
xmref ref_tail VBN VSS VSS sg13_lv_nmos w=2u l=0.5u ng=1 ad=0.6p as=0.6p pd=4.6u ps=4.6u ; a fifth of the vbn reference, about 18 uA
xmrefsw pbias enable ref_tail VSS sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.6p as=0.6p pd=4.6u ps=4.6u ; series enable, drops about 0.1 V
xmpref pbias pbias VDD VDD sg13_lv_pmos w=8u l=0.5u ng=2 ad=2.4p as=2.4p pd=17.2u ps=17.2u ; low overdrive so the follower source keeps headroom
xmbiasoff pbias enable VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.3p as=0.3p pd=2.6u ps=2.6u ; parks the pmos sources off in normal mode
xcpbias pbias VSS cparasitic c=20f

* gate bias
xmpbias bias pbias VDD VDD sg13_lv_pmos w=4u l=0.5u ng=1 ad=1.2p as=1.2p pd=8.6u ps=8.6u ; half the reference, about 9 uA
xmbias bias bias VSS VSS sg13_lv_nmos w=10u l=0.13u ng=2 ad=3p as=3p pd=21.2u ps=21.2u ; two detector fingers, area for matching
xcbias bias VSS cap_cmim w=10u l=10u ; 150 fF, keeps rf leaking through the gate resistor off the bias diode
xrgate bias gate VSS rppd w=0.5u l=96u ; 50 kohm, far above the gate reactance at 1.2 GHz
xmclamp gate enable_bar VSS VSS sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.6p as=0.6p pd=4.6u ps=4.6u ; well below the coupling reactance when on
xcgate gate VSS cparasitic c=3f

* detector
* the detector drain sits 0.1 to 0.45 V above the bias diode, so drain-induced barrier lowering
* lifts its quiescent current to 17 to 34 uA over corners instead of 18 uA.
xccouple RF gate cap_cmim w=5.8u l=5.8u ; 50 fF, the only load on the lna output in normal mode
xmdet mirror gate VSS VSS sg13_lv_nmos w=20u l=0.13u ng=4 ad=6p as=6p pd=42.4u ps=42.4u ; just below threshold, gate capacitance about half the coupling cap
xmpdiode mirror mirror VDD VDD sg13_lv_pmos w=8u l=0.5u ng=2 ad=2.4p as=2.4p pd=17.2u ps=17.2u ; long channel for mirror accuracy
xmpcancel mirror pbias VDD VDD sg13_lv_pmos w=5u l=0.5u ng=2 ad=1.5p as=1.5p pd=11.2u ps=11.2u ; about 11 uA, at most 60 % of the quiescent detector current so mismatch cannot starve the mirror
xmmirroroff mirror enable VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.3p as=0.3p pd=2.6u ps=2.6u ; parks the mirror off in normal mode
xcmirror mirror VSS cparasitic c=10f
xmpout sense mirror VDD VDD sg13_lv_pmos w=8u l=0.5u ng=2 ad=2.4p as=2.4p pd=17.2u ps=17.2u ; unity mirror
xrload sense VSS VSS rppd w=1u l=77u ; 20 kohm sets the slope
xcsense sense VSS cparasitic c=10f

* ripple filter
xrfilter sense filtered VSS rppd w=0.5u l=96u b=1 ; 100 kohm
xcfilter filtered VSS cap_cmim w=15.9u l=15.9u ; 380 fF, 45 ns with the load and filter resistors
xcfiltered filtered VSS cparasitic c=5f

* output follower
xmfollow VSS filtered DET DET sg13_lv_pmos w=40u l=0.13u ng=8 ad=12p as=12p pd=84.8u ps=84.8u ; own well, about 600 ohm output at 90 uA
xmpsource DET pbias VDD VDD sg13_lv_pmos w=40u l=0.5u ng=10 ad=12p as=12p pd=86u ps=86u ; five times the reference, about 90 uA
xmdetoff DET enable_bar VSS VSS sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.6p as=0.6p pd=4.6u ps=4.6u ; grounds the pad in normal mode
xcdet DET VSS cparasitic c=20f

.ends lna_det
