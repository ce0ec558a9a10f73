.subckt lna_core IN OUT VDD VDDO VSS VBN VBP VCAS VREF VG1 GSH GPR

* input stage
XM1 d1 IN s VSS sg13_lv_nmos w=800u l=0.13u ng=160 ad=152p as=153.5p pd=860.8u ps=871.4u  ; 800 um for gm near 70 mS at 4.3 mA, the noise device
XM2 a VCAS d1 VSS sg13_lv_nmos w=100u l=0.13u ng=20 ad=19p as=20.5p pd=107.6u ps=118.2u  ; holds M1 saturated, its drain overlap loads node A
XRF s VSS VSS rppd w=100u l=1.4u  ; 4.34 ohm, a wide rppd bar tracks RD1 and RD2
XCRF1 s VSS cap_cmim w=71u l=71u  ; 7.5 pF, a quarter of the RF bypass that holds S21 and NF at the top of the band
XCRF2 s VSS cap_cmim w=71u l=71u  ; each device inside the kit's 75 um MIM limit
XCRF3 s VSS cap_cmim w=71u l=71u  ; 30 pF in all, corner near 1.2 GHz
XCRF4 s VSS cap_cmim w=71u l=71u  ; quarter
XRA VDD a VSS rppd w=2u l=7u  ; 0.94 kohm, 0.6 mA more for M1 and a lower loop gain below the band, which holds S21 flat where M2 runs short of headroom
XM9 a VBP src9 VDD sg13_lv_pmos w=160u l=0.26u ng=40 ad=30.4p as=31.6p pd=175.2u ps=183.8u  ; 40 units, the rest of the input branch current
XRS9 VDD src9 VSS rppd w=11u l=0.79u  ; 25 ohm, 100 mV of degeneration

* level shifter
XRLS GSH a VSS rppd w=1u l=7.8u  ; 2.07 kohm, G sits this times the bleed above A
XCLS GSH a cap_cmim w=31.6u l=31.6u  ; 1.5 pF bypass, top plate on G
XM13 GSH bleed VDD VDD sg13_lv_pmos w=64u l=0.26u ng=16 ad=12.16p as=13.36p pd=70.08u ps=78.68u  ; twice the diode, 100 uA bleed, wide for 0.15 V across it

* bleed bias
* the bleed source sits only 0.15 V below VDD at 1.08 V and 85 C, so it runs in weak
* inversion from its own wide diode, fed by one tail finger, rather than from VBP
XMBD bleed bleed VDD VDD sg13_lv_pmos w=32u l=0.26u ng=8 ad=6.08p as=7.28p pd=35.04u ps=43.64u  ; wide diode, low overdrive
XMBN bleed VBN VSS VSS sg13_lv_nmos w=5u l=0.5u ng=1 ad=1.7p as=1.7p pd=10.68u ps=10.68u  ; one tail finger, 50 uA

* output pair
XM3 b GPR t3 VSS sg13_lv_nmos w=120u l=0.13u ng=60 ad=22.8p as=23.4p pd=142.8u ps=147.4u  ; k=2 times the replica
XM3C OUT VDD b VSS sg13_lv_nmos w=240u l=0.13u ng=120 ad=45.6p as=46.2p pd=285.6u ps=290.2u  ; cascode, wide for headroom at 1.08 V
XM4 d4 VREF t3 VSS sg13_lv_nmos w=120u l=0.13u ng=60 ad=22.8p as=23.4p pd=142.8u ps=147.4u  ; matches M3
XM4C VDDO VDD d4 VSS sg13_lv_nmos w=240u l=0.13u ng=120 ad=45.6p as=46.2p pd=285.6u ps=290.2u  ; matches M3C, so both sides see the same drain voltage
XM7 t3 VBN VSS VSS sg13_lv_nmos w=600u l=0.5u ng=120 ad=114p as=115.5p pd=645.6u ps=656.2u  ; 120 tail fingers, 6 mA

* replica pair
XM5 d5 GPR t5 VSS sg13_lv_nmos w=60u l=0.13u ng=30 ad=11.4p as=12p pd=71.4u ps=76u  ; 1/k of the output pair
XM6 x VREF t5 VSS sg13_lv_nmos w=60u l=0.13u ng=30 ad=11.4p as=12p pd=71.4u ps=76u  ; matches M5
XM8 t5 VBN VSS VSS sg13_lv_nmos w=300u l=0.5u ng=60 ad=57p as=58.5p pd=322.8u ps=333.4u  ; 60 tail fingers, 1/k of M7

* fold into S
XM10 d5 VBP src10 VDD sg13_lv_pmos w=128u l=0.26u ng=32 ad=24.32p as=25.52p pd=140.2u ps=148.8u  ; 32 units, replica half current plus the fold excess
XRS10 VDD src10 VSS rppd w=9u l=0.81u  ; 31 ohm, 100 mV of degeneration
XM11 s VSS d5 VDD sg13_lv_pmos w=160u l=0.13u ng=80 ad=30.4p as=31p pd=190.4u ps=195u  ; common gate, wide for a low V_SG at D5

* shunt feedback
XM12 x g12 src12 VDD sg13_lv_pmos w=90u l=0.26u ng=15 ad=18p as=18p pd=103.2u ps=103.2u  ; 15 times the diode, half the replica tail
XRS12 VDD src12 VSS rppd w=5u l=1.03u  ; 67 ohm, 100 mV of degeneration

* m12 reference
* two tail fingers copy the replica tail's current density, so M12 gives half
* the tail at every corner and G settles at VREF
XM12N r12 VBN VSS VSS sg13_lv_nmos w=10u l=0.5u ng=2 ad=3.4p as=3.4p pd=21.36u ps=21.36u  ; two tail fingers, 1/30 of M8
XM12C p12 VREF r12 VSS sg13_lv_nmos w=4u l=0.13u ng=2 ad=0.76p as=1.36p pd=4.76u ps=8.68u  ; two pair fingers, hold r12 at the tail's level
XM12D p12 p12 src12d VDD sg13_lv_pmos w=6u l=0.26u ng=1 ad=2.04p as=2.04p pd=12.68u ps=12.68u  ; a 6 um unit, low enough V_SG to leave M12C saturated at 1.08 V
XRS12D VDD src12d VSS rppd w=1u l=3.6u  ; 1 kohm, the unit's degeneration
XR12F p12 g12 VSS rppd w=0.5u l=38u  ; 20 kohm, with C12F filters the diode's noise
XC12F g12 VDD cap_cmim w=30u l=30u  ; 1.4 pF, pole near 6 MHz
* rd1 and rd2 from one 0.87 kohm unit bar, four and five in parallel, so rho tracks
XRD1A x IN VSS rppd w=1u l=3.1u  ; 217 ohm for four units, shunt share with RD2
XRD1B x IN VSS rppd w=1u l=3.1u  ; unit
XRD1C x IN VSS rppd w=1u l=3.1u  ; unit
XRD1D x IN VSS rppd w=1u l=3.1u  ; unit
XRD2A x VG1 VSS rppd w=1u l=3.1u  ; 173 ohm for five units, to the decoupled VG1
XRD2B x VG1 VSS rppd w=1u l=3.1u  ; unit
XRD2C x VG1 VSS rppd w=1u l=3.1u  ; unit
XRD2D x VG1 VSS rppd w=1u l=3.1u  ; unit
XRD2E x VG1 VSS rppd w=1u l=3.1u  ; unit
XCD1 x IN cap_cmim w=12.8u l=12.8u  ; 0.25 pF lead across RD1

* output
XRO OUT VDDO VSS rppd w=2u l=4u  ; 555 ohm bounds S22 in band

* output snubber
* the shared ground wires couple OUT back to IN above 5 GHz, so a series
* resistor and capacitor load OUT only there to keep mu above 1 up to 10 GHz
XRSN OUT snub VSS rppd w=4.6u l=0.5u  ; 44 ohm at the kit's shortest drawn bar
XCSN snub VDDO cap_cmim w=22u l=22u  ; 0.73 pF, damps the output near 6 GHz on the drawn core

* input snubber
* the input pad, its wire and M1's gate ring near 8 GHz, where the shared ground
* wires couple OUT back to IN, so a series capacitor and resistor damp IN there
XCISN IN isn cap_cmim w=8u l=8u  ; 0.1 pF, 800 ohm at 2 GHz, so it costs little NF in band
XRISN isn VSS VSS rppd w=2u l=0.9u  ; 150 ohm

* bias decoupling
XCREF VREF VSS cap_cmim w=60u l=60u  ; 5.4 pF, VREF is AC ground for M4 and M6
XCG1A VG1 VSS cap_cmim w=71u l=71u  ; 7.5 pF, RD2 returns here
XCG1B VG1 VSS cap_cmim w=71u l=71u  ; second half of 15 pF
XCCAS VCAS VSS cap_cmim w=30u l=30u  ; 1.4 pF
XCBP VBP VDD cap_cmim w=30u l=30u  ; 1.4 pF to VDD
XCBN VBN VSS cap_cmim w=30u l=30u  ; 1.4 pF
XCBL bleed VDD cap_cmim w=15u l=15u  ; 0.34 pF

.ends lna_core
