Design failures
===============

Each entry is a failure met while the first cut was brought up, with its cause
and the fix now in the circuits or benches. Figures come from the schematic at
the corner named, run with the project's own decks.

Input device in triode
----------------------
The first sizing gave S21 of 6 dB and S11 of -3 dB at typical. The cascode gate
sat at 0.85 V, which left M1 with 0.11 V across it, so its output resistance
shunted the cascode and node A fell to about 190 ohm. The cascode gate was
raised and later made to track the cascode's own V_GS (see below).

Node A resistance
-----------------
With M1 saturated the mid-band loop gain was still near 1. Node A was held down
by RA at 1 kohm and by M9 at l=0.13u (an Early voltage near 1.5 V). RA went to
3.9 kohm and the PMOS units to l=0.26u.

Input impedance with finite loop gain
-------------------------------------
Zin = RF/rho holds only for a large loop gain. With a loop gain near 2 the
input sat at 120 ohm. RD1 was reduced to about 150 ohm, which raises rho to
0.46 and brings the low-band input to 45 ohm.

Stability factor above 5 GHz
----------------------------
mu fell to 0.59 at 10 GHz. The four ground wires are common to IN and OUT, so
above 5 GHz the output pad and the input pad couple through 0.25 nH, and the
decoupling capacitor made it worse. A series 44 ohm and 0.29 pF snubber from
OUT to VDDO loads the output only there. A snubber to VSS was tried and made
mu 0.08, because its current then flows in the shared ground wires.

Gain collapse at 1.08 V and 85 C
--------------------------------
S21 was 4.5 dB at the slow corner. The PMOS sources ran at a V_SG near 0.96 V
and needed 0.45 V across them, the bleed source M13 had only 0.13 V, the level
shift collapsed, M9 and M10 went into triode and the fold excess through M11
fell to zero, so both loops opened. The bleed now comes from its own wide diode
in weak inversion, fed by one tail finger. The PMOS unit is 4u/0.26u with 0.1 V
of rppd degeneration, and M10 carries a larger fold excess. The output cascode
was widened to keep M3 saturated.

Cascode gate following the supply
---------------------------------
A resistor-fed VCAS rose to 1.14 V at the fast corner while node A fell to
0.40 V, so M2 went into triode and S21 ripple reached 2.8 dB. VCAS is now a
diode and a 0.21 V rppd drop fed from a copy of the bias mirror, which does not
move with the supply.

Inductive input impedance
-------------------------
The loop gain falls above the pole at node A, so Zin rose to 95 + j78 ohm at
1.7 GHz and S11 was -5.3 dB at slow_cold. A 0.29 pF lead capacitor across RD1
raises the shunt feedback at the top of the band, and 7.4 pF across RF lifts
the series loop there and restores the S21 that the lead takes away.

Output pair imbalance
---------------------
M4 drained straight into VDDO with 1 V across it while M3 had 0.39 V, so the
output pair split 2.4 and 3.6 mA. M4 now has its own cascode matching M3's.

Replica pair imbalance
----------------------
M12 supplied less than half the replica tail, so the loop moved G 55 mV above
VREF, M5 took most of the tail and the fold excess shrank. M12 went from 15 to
17 units and VG1 is made by a replica at M1's own current per finger.

Noise figure
------------
The first cut read 5.1 dB at typical and 6.3 dB at slow. M9's channel noise was
the largest term, then M1 and RF. M1 was widened to 800 um and the PMOS sources
were given 0.1 V of rppd degeneration, which left 5.0 dB at slow. RF was then
lowered to 4.3 ohm with RD1 raised to 217 ohm to keep the match, which raises
S21 by about 1.5 dB and shrinks the share of every noise source behind the
input stage. The lead capacitor across RD1 went to 0.22 pF and the capacitor
across RF to 15 pF to hold the flatness.

Phase margin measure
--------------------
At the fast corner the loop gain picks up about 250 degrees below 100 MHz from
the dc blocks and bias tee, so a phase unwrapped from 1 MHz gave a margin of
422 degrees. The measure now takes the principal phase at each unity crossing
and fails unless the loop gain is positive at 100 MHz, which also catches a
probe or sign error.

Level shift at fast and 85 C
----------------------------
The bleed through R_LS comes from the constant-gm current, which rises by half
from slow to fast at 85 C, so with R_LS at 3.1 kohm node A fell to 0.44 V at
ff, 85 C and 1.08 V, M2 went into triode and S21 flatness read 1.47 dB. R_LS is
now 2.5 kohm, which keeps M2 saturated there (flatness 0.68 dB) and still
leaves M9 its headroom at slow. The crossing is kept as the project's own rows.

Mismatch through VREF
---------------------
After the level shift was lowered, 40 mismatch samples at slow spread S21 by a
sigma of 0.36 dB, worst -0.94 dB against the 1 dB limit. Switching mismatch off
block by block put 0.20 dB of that sigma on the VREF generator, a single
2u/0.13u diode, because S21 at slow moves about 34 dB per volt of VREF through
the tail and level-shift headroom. The diode is now four pair fingers at twice
the current, and the VG1 buffer's input pair is four times larger. The spread is
now a sigma of 0.23 dB, worst -0.53 dB.

False operating point
---------------------
One slow mismatch sample read S21 of -28 dB. Its operating point had converged
with the bias core's gate node at -10 V, a numerical solution outside the
supplies, and the S-parameters were taken around it. The small-signal and det
decks now start the operating point with a nodeset on the bias core's two gate
nodes. The start-up bench still begins from a supply ramp with no nodeset.

Bench faults
------------
The det deck's tone came from ``pwl()`` in a b source, which extrapolates past
its last point, so the top level kept growing and its settling read 289 ns at
slow_cold. The table now ends with a point that holds the top level.

The startup deck set its forced start with ``alterparam vstart={vdd}``, which
signoff's header order leaves undefined; it now scales the ramp by a plain
parameter. The noise deck lost its spectrum because ngspice leaves the
integrated-noise plot current after ``noise``; it selects the spectrum plot by
name.

Compression at the top of the detector range
--------------------------------------------
The compression bench reads the gain of a 1.2 GHz tone at -27 dBm 0.58 to
1.58 dB under its gain at -40 dBm at every corner (0.62 dB at typical, 1.58 dB
at slow_cold), against a limit of 0.5 dB. The output pair is imbalanced,
because G settles where M6 takes M12's current, 23 to 59 mV below VREF. M3
carries only 36 to 45 % of the output tail, so at slow_cold its standing
current (1.46 mA) is below the peak load current at -27 dBm (1.6 mA). The
output tail M7 also runs 7 to 36 mV below saturation. The intended fix is M12
tracking the replica tail, so that M3 carries 45 to 55 % of the tail at every
corner. It is not in the circuits yet, and the row stays on the pending list
until it is.
