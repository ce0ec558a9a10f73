.subckt lna_decap VDD VDDO VSS

* eight 7.5 pF cmim sections, 60 pF in all, each inside the kit's 75 um MIM limit
XC1 VDD n1 cap_cmim w=71u l=71u
XC2 VDD n2 cap_cmim w=71u l=71u
XC3 VDD n3 cap_cmim w=71u l=71u
XC4 VDD n4 cap_cmim w=71u l=71u
XC5 VDD n5 cap_cmim w=71u l=71u
XC6 VDD n6 cap_cmim w=71u l=71u
XC7 VDD n7 cap_cmim w=71u l=71u
XC8 VDD n8 cap_cmim w=71u l=71u

* damping
* each section has 24 ohm of rsil in series, 3 ohm in all, near sqrt(L/C) of the
* supply and ground wires against 60 pF, so that their resonance near 0.8 GHz is damped
XR1 n1 VSS VSS rsil w=2u l=6.2u  ; 24 ohm
XR2 n2 VSS VSS rsil w=2u l=6.2u  ; 24 ohm
XR3 n3 VSS VSS rsil w=2u l=6.2u  ; 24 ohm
XR4 n4 VSS VSS rsil w=2u l=6.2u  ; 24 ohm
XR5 n5 VSS VSS rsil w=2u l=6.2u  ; 24 ohm
XR6 n6 VSS VSS rsil w=2u l=6.2u  ; 24 ohm
XR7 n7 VSS VSS rsil w=2u l=6.2u  ; 24 ohm
XR8 n8 VSS VSS rsil w=2u l=6.2u  ; 24 ohm

* vddo damping
* VDDO has one wire and one pad, and the output network's capacitance on it
* rings with that wire near 6 GHz, inside the output loop. A series RC to VSS
* near sqrt(L/C) of that resonance damps it and leaves the wire in charge in band.
XCVO VDDO vddo_damp cap_cmim w=36u l=36u  ; 2 pF, three times the output network's capacitance on VDDO
XRVO vddo_damp VSS VSS rsil w=2u l=10.3u  ; 40 ohm
.ends lna_decap
