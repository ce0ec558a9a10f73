.subckt lna_decap VDD VSS

* four 15 pF cmim sections, 60 pF in all
XC1 VDD n1 cap_cmim w=100u l=100u
XC2 VDD n2 cap_cmim w=100u l=100u
XC3 VDD n3 cap_cmim w=100u l=100u
XC4 VDD n4 cap_cmim w=100u l=100u

* damping
* each section has 12 ohm of rsil in series, 3 ohm in all, near sqrt(L/C) of the
* supply and ground wires against 60 pF, so that their resonance near 0.8 GHz is damped
XR1 n1 VSS VSS rsil w=4u l=6.2u  ; 12 ohm
XR2 n2 VSS VSS rsil w=4u l=6.2u  ; 12 ohm
XR3 n3 VSS VSS rsil w=4u l=6.2u  ; 12 ohm
XR4 n4 VSS VSS rsil w=4u l=6.2u  ; 12 ohm
.ends lna_decap
