.subckt lna_core IN OUT VDD VDDO VSS VBN VBP VCAS VREF VG1 GSH GPR

* input stage
XM1 d1 IN s VSS sg13_lv_nmos w=5u l=0.13u ad=0.95p as=0.9594p pd=5.38u ps=5.446u m=160  ; 800 um for gm near 70 mS at 4.3 mA, the noise device
XM2 a VCAS d1 VSS sg13_lv_nmos w=5u l=0.13u ad=0.95p as=1.025p pd=5.38u ps=5.91u m=20  ; holds M1 saturated, its drain overlap loads node A
XRF s VSS VSS rppd w=100u l=1.4u  ; 4.34 ohm, a wide rppd bar tracks RD1 and RD2
XCRF1 s VSS cap_cmim w=71u l=71u  ; 7.5 pF, a quarter of the RF bypass that holds S21 and NF at the top of the band
XCRF2 s VSS cap_cmim w=71u l=71u  ; each device inside the kit's 75 um MIM limit
XCRF3 s VSS cap_cmim w=71u l=71u  ; 30 pF in all, corner near 1.2 GHz
XCRF4 s VSS cap_cmim w=71u l=71u  ; quarter
XRA VDD a VSS rppd w=4u l=7u  ; 0.47 kohm, about 1.2 mA of M1's current with less noise than M9 would add, and a low resistance at A that takes back the gain CLS adds below the top of the band
XM9 a VBP src9 VDD sg13_lv_pmos w=4u l=0.26u ad=0.76p as=0.79p pd=4.38u ps=4.595u m=40  ; 40 units, the rest of the input branch current, and less drain capacitance at A
XRS9 VDD src9 VSS rppd w=11u l=0.79u  ; 25 ohm, 100 mV of degeneration

* level shifter
XRLS GSH a VSS rppd w=1u l=7.8u  ; 2.07 kohm, G sits this times the bleed above A
XCLS GSH a cap_cmim w=31.6u l=76u  ; 3.6 pF bypass, top plate on G, so G keeps more of A against its own capacitance at the top of the band
XM13 GSH bleed VDD VDD sg13_lv_pmos w=4u l=0.26u ad=0.76p as=0.835p pd=4.38u ps=4.918u m=16  ; twice the diode, 100 uA bleed, wide for 0.15 V across it

* bleed bias
* the bleed source sits only 0.15 V below VDD at 1.08 V and 85 C, so it runs in weak
* inversion from its own wide diode, fed by one tail finger, rather than from VBP
XMBD bleed bleed VDD VDD sg13_lv_pmos w=4u l=0.26u ad=0.76p as=0.91p pd=4.38u ps=5.455u m=8  ; wide diode, low overdrive
XMBN bleed VBN VSS VSS sg13_lv_nmos w=5u l=0.5u ad=1.7p as=1.7p pd=10.68u ps=10.68u m=1  ; one tail finger, 50 uA

* output pair
XM3 b GPR t3 VSS sg13_lv_nmos w=2u l=0.13u ad=0.38p as=0.39p pd=2.38u ps=2.457u m=60  ; k=2 times the replica
XM3C OUT VDD b VSS sg13_lv_nmos w=2u l=0.13u ad=0.38p as=0.385p pd=2.38u ps=2.418u m=120  ; cascode, wide for headroom at 1.08 V
XM4 d4 VREF t3 VSS sg13_lv_nmos w=2u l=0.13u ad=0.38p as=0.39p pd=2.38u ps=2.457u m=60  ; matches M3
XM4C VDDO VDD d4 VSS sg13_lv_nmos w=2u l=0.13u ad=0.38p as=0.385p pd=2.38u ps=2.418u m=120  ; matches M3C, so both sides see the same drain voltage
XM7 t3 VBN VSS VSS sg13_lv_nmos w=5u l=0.5u ad=0.95p as=0.9625p pd=5.38u ps=5.468u m=120  ; 120 tail fingers, 6 mA

* replica pair
XM5 d5 GPR t5 VSS sg13_lv_nmos w=2u l=0.13u ad=0.38p as=0.4p pd=2.38u ps=2.533u m=30  ; 1/k of the output pair
XM6 x VREF t5 VSS sg13_lv_nmos w=2u l=0.13u ad=0.38p as=0.4p pd=2.38u ps=2.533u m=30  ; matches M5
XM8 t5 VBN VSS VSS sg13_lv_nmos w=5u l=0.5u ad=0.95p as=0.975p pd=5.38u ps=5.557u m=60  ; 60 tail fingers, 1/k of M7

* fold into S
XM10 d5 VBP src10 VDD sg13_lv_pmos w=4u l=0.26u ad=0.76p as=0.7975p pd=4.381u ps=4.65u m=32  ; 32 units, replica half current plus the fold excess
XRS10 VDD src10 VSS rppd w=9u l=0.81u  ; 31 ohm, 100 mV of degeneration
XM11 s VSS d5 VDD sg13_lv_pmos w=2u l=0.13u ad=0.38p as=0.3875p pd=2.38u ps=2.438u m=80  ; common gate, wide for a low V_SG at D5

* shunt feedback
XM12 x g12 src12 VDD sg13_lv_pmos w=12u l=0.26u ad=2.4p as=2.4p pd=12.88u ps=12.88u m=15  ; 15 times the diode, half the replica tail; 12 um units run near 8 uA/um, so the diode's V_SG leaves M12C saturated at 1.08 V
XRS12 VDD src12 VSS rppd w=5u l=1.03u  ; 67 ohm, 100 mV of degeneration

* m12 reference
* two tail fingers copy the replica tail's current density, so M12 gives half
* the tail at every corner and G settles at VREF
XM12N r12 VBN VSS VSS sg13_lv_nmos w=5u l=0.5u ad=1.7p as=1.7p pd=10.68u ps=10.68u m=2  ; two tail fingers, 1/30 of M8
XM12C p12 VREF r12 VSS sg13_lv_nmos w=2u l=0.13u ad=0.38p as=0.68p pd=2.38u ps=4.34u m=2  ; two pair fingers, hold r12 at the tail's level
XM12D p12 p12 src12d VDD sg13_lv_pmos w=12u l=0.26u ad=4.08p as=4.08p pd=24.68u ps=24.68u m=1  ; one 12 um unit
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
XCD1 x IN cap_cmim w=13.8u l=13.8u  ; 0.29 pF lead across RD1, holds S11 at slow_cold

* output
XRO OUT VDDO VSS rppd w=2u l=4u  ; 555 ohm bounds S22 in band

* output snubber
* the shared ground wires couple OUT back to IN above 5 GHz, so a series
* resistor and capacitor load OUT only there to keep mu above 1 up to 10 GHz
XRSN OUT snub VSS rppd w=2.5u l=0.5u  ; 80 ohm at the kit's shortest drawn bar, damps without loading the band
XCSN snub VDDO cap_cmim w=10u l=10u  ; 0.15 pF, damps the output near 6 GHz; a larger one takes the top of the band from the load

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
