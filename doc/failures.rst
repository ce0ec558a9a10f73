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

VG1 buffer ringing
------------------
With only its decoupling on VG1 (5 pF inside lna_bias and the core's 15 pF),
the VG1 buffer rang after a 20 uA load step. The rebound beyond the settled
level was 45 % of the first excursion at fast and 20 to 35 % at the other
corners. A copy of the buffer broken at the gate of its sense device read a
phase margin of 29 degrees at fast and 36 to 48 degrees elsewhere. The output
device drives the 20 pF with about 1 mS, so the load pole sat close to the
crossover that the 2 pF Miller capacitor set (5 to 12 MHz). The Miller
capacitor is now 3.9 pF with 3.2 kohm of rppd in series, which moves the
crossover down and the Miller zero into the left half-plane near the load pole.
The rebound is now at most 2.8 % (fast), the broken copy reads 68 to 77
degrees, and the VG1 level is unchanged. On the whole amplifier the RD2 path
to X damped the ringing of the old buffer away at typical and fast, but that
path runs through the board's source at IN, so the buffer must be stable on
its decoupling alone (row vg1_buffer_overshoot).

Output pair split by a PMOS-to-NMOS ratio
-----------------------------------------
G settles where M6 takes exactly M12's current, and M12 was a PMOS unit on
VBP, so the output pair split as a PMOS current against an NMOS tail: M3 carried
40 % of the tail at typical. M12 is now mirrored from two tail fingers, so it
gives half the replica tail. Fed straight into the PMOS diode, the reference
fingers sat at a drain voltage of 0.44 V at fast while the tails sat at 0.17 V,
and M3 carried 42.6 %. Two pair fingers at VREF (M12C) now hold the reference
fingers at the tail node's level. With a 4 um PMOS unit as the diode, its V_SG
of 0.81 V at slow left M12C only 56 mV and M3 carried 56.8 % at ss with bcs
passives, 85 C and 1.08 V. The unit of M12 and its diode became 6 um. That
split was read on the schematic with the replica VG1 and at typical, slow and
fast only, and it did not hold at slow_cold (see the output pair at slow_cold
below).

Tails below saturation
----------------------
M7 and M8 sit 12 to 68 mV below saturation at every corner, because the tail
node is VREF less the pair's V_GS and VREF must leave M13 its headroom at 1.08
V. The split of the output pair does not depend on it, since M12's reference
fingers see the tail's own drain voltage through M12C. The tail current still
follows the tail node, 3.5 to 7.3 mA over the corners and crossings, which
moves power and large-signal gain. Power is held by its row at typical and the
gain at -27 dBm by the compression row at every corner.

Diode level shift
-----------------
R_LS was replaced by a diode-connected NMOS from G to A, so that the shift would
follow the pairs' V_GS. Its source sits on A, and the body effect raised its V_GS
to 0.5 V, which put A at 0.26 to 0.44 V and M2 in triode at every corner. R_LS
came back.

Headroom at slow, hot and low supply
------------------------------------
At ss with bcs passives, 85 C and 1.08 V, G sat at 0.97 V, M13 and M9 were 0.10
and 0.12 V below saturation, and NF read 4.76 dB with S21 at 12.0 dB. VREF's
drop is now 0.23 V instead of 0.27 V, the bleed source and its diode are twice
as wide, and R_LS is 2.07 kohm. Three attempts were run against the 4.2 dB
margin at that crossing, each on the schematic with the noise bench:

1. The changes above, as built: NF 4.39 dB and S21 14.3 dB (4.33 dB on the
   extracted core).
2. M2 widened from 100 to 150 um to lower its saturation voltage: NF 4.32 dB,
   but its capacitance at A raised the flatness at fast_hot to 1.79 dB, above
   the 1.5 dB row, so it was not kept.
3. A lower VCAS: up to 0.2 dB more NF, because M1 then loses headroom, so it
   was not kept.

The margin stays missed at that crossing with the best figure 4.33 dB on the
extracted core, and the specification's 4.5 dB row holds there.

Flatness at fast_hot
--------------------
At ff, 85 C and 1.08 V with wcs passives A falls to 0.46 V, M2 sits 45 mV below
saturation and S21 falls toward 1.7 GHz, a flatness of 1.7 dB on the first cut.
The balanced pair and RF's bypass, raised from 15 to 30 pF, brought it to 1.27
dB, and the larger bypass also took 0.15 to 0.27 dB off the noise figure at the
top of the band. RA then went from 3.9 to 0.94 kohm. It carries 0.6 mA more of
M1's current and lowers the loop gain below the band, where S21 stood highest,
so the flatness at fast_hot is now 0.82 dB and S11 at slow_cold went from -9.9
to -13.5 dB, for 0.2 mW more at typical.

Compression at the top of the detector range
--------------------------------------------
At -27 dBm the output pair must swing about 1.7 mA of peak current into the
load, and G swings 163 mV to drive it. The pair's own curvature then takes the
gain at -27 dBm below the gain at -40 dBm by more than the 0.5 dB of the
compression row at slow, slow_cold and fast_hot. Four attempts were run at the
corners named, each figure the gain at -27 dBm less the gain at -40 dBm.

1. M12 made to track the replica tail, so that the pair splits evenly: slow_cold
   from -1.58 to -1.13 dB, typical from -0.62 to -0.46 dB, fast -0.39 dB.
   This is the circuit as built.
2. The output tail alone widened from 120 to 160 fingers: -1.18 dB at
   slow_cold. The larger pair raised S21 by 2.2 dB, so its output current rose
   with it.
3. The fold source widened from 32 to 44 units: -1.11 dB at slow_cold. M11 was
   not cutting off.
4. RF raised to 5.4 ohm with RD1 as six units, to carry less output current:
   -0.91 dB at slow_cold, at the cost of about 0.5 dB of NF and 1.9 dB of
   flatness.

The tail at slow_cold is 3.5 mA against 5.7 mA at typical, because the
constant-gm current falls at -40 C. Only more tail current in both pairs
lowers the compression, and the power row at typical leaves 1.1 mW, which
buys about a tenth more. The row stays pending with its best figure, -1.13 dB
at slow_cold.

Stability factor on the drawn core
----------------------------------
Once the loop nets were routed locally, mu on the extracted core read 0.39 at
6.3 GHz at fast and 0.85 at 6.0 GHz at typical, and 1.03 near 8 GHz at
slow_cold. The input pad, its wire and M1's gate ring near there, with S11
close to 0 dB, and the shared ground wires couple OUT back to IN. The output
snubber's capacitor went from 0.29 to 0.73 pF, which damps the 6 GHz dip, and
a 0.1 pF and 150 ohm series snubber from IN to VSS damps the 8 GHz one. A run
with these added as kit devices to that extraction read mu of 1.04 to 1.19 at
the five corners, NF 4.02 dB at slow against 4.01 dB without them, and a
flatness of 1.39 dB at fast_hot against 1.12 dB. A 0.2 pF input capacitor
damped more but cost 0.1 dB of NF, and a larger output capacitor alone left mu
at 1.00 near 8 GHz at slow_cold.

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

The bias_block load step first repeated the supply ramp, because a second
``tran`` starts the PWL supply from zero again. The supply's PWL is set to its
final level before the step. The det_block idle current read as not measured
at slow_cold, because lna_det leaks only 39 pA there with TEST low and signoff
took 3.9e-5 uA for a figure that lacks its unit prefix. The bench lists it in
``as_printed``.

Snubber resistor shorter than the kit's bar
-------------------------------------------
The snubber resistor RSN was w=4u l=0.4u, but the kit's rppd PCell draws no bar
shorter than 0.5 um. It drew 0.5 um and LVS refused the layout for the length.
RSN is now w=4.6u l=0.5u, which reads 43.41 ohm against 43.42 ohm for the old
bar in a typical ngspice operating point.

Extraction of a core with its own netlist
-----------------------------------------
Once the core's entry names a netlist of the project's own (``extracted``),
``signoff extract`` writes that netlist in place of Magic's, so merging the
fingers again read its own output. The configuration now holds the path in a
variable, and ``make extract`` clears it (``-D merged=``) so that Magic's
netlist is extracted and then merged.

Input match lost to wiring capacitance
--------------------------------------
The first drawn core ran every row's tracks east to a shared Metal4 trunk
channel and strapped CLS and CD1 from the capacitor field, so the loop nets
carried 130 to 200 fF of wiring each (a 202 fF, x 174 fF, IN 181 fF). With a loop
gain of only 0.6 to 0.8 at the top of the band, S11 on the extracted core read
-6.5 dB at slow_cold. The loop nets now end at short risers inside the device
rows, CLS and CD1 lie among their devices, and S11 reads -12.3 dB there.

Model reading low
-----------------
The first fit of the model read S21 at 1.2 GHz 0.16 to 0.32 dB below the
extracted core at the five corners, though its open-loop residual was only 5 %.
Setting the open-loop responses of the model one at a time into the
transistors' closed loop showed where the error came from. Driving S moved A
1.21 times as much as driving IN, which is M1's body effect, so the model's
input device gained gmb1. RD2 returns to VG1, whose 15 pF and buffer leave 9
ohm at 1.2 GHz and more below, so VG1 became a node of the model. The input
admittance fell from 2.2 to 1.2 pF over the band, a Miller load through node A,
so the gate gained a capacitance to A. The A-to-GSH ratio read 0.966 on the
transistors and 0.936 in the model, which had no conductance at GSH. These
left the error at 0.12 to 0.35 dB. Weighting the port transfers (the G return,
the IN and OUT currents) three times the inner nodes took it to 0.01 to 0.20
dB, and fitting over 0.2 to 3 GHz instead of 0.1 to 4 GHz, where the residual
below 200 MHz had pulled the parameters, to 0.01 to 0.07 dB, with the loop
phase at 1.2 GHz within 1 degree of the transistors'. The figures come from runs of
the model bench's decks at each corner on the extracted core.

Model fit under the RD2 fault
-----------------------------
With RD2 returned to VSS, M1 is cut off and the open-loop responses hold almost
no forward gain, so at fast_hot the fit drove parameters far enough that the
model's nodal matrix became singular, and the model bench stopped without a
figure. The fault entry on model_s11 then reported no item going from pass to
fail. Each fitted parameter is now bounded within 1e4 of its starting value, a
singular trial point is refused with a large residual, and a fit that runs out
of evaluations still leaves a model whose figures are judged. Under the fault
the model's S11 at 1.2 GHz reads -3.3 to -4.4 dB at slow, slow_cold, fast and
fast_hot in runs of the model bench on the faulted extraction.

Two layout builds at once
-------------------------
With the RD2 fault planted twice (on spec:s21 and on model_s11), the sign-off
built both faulted trees at the same time, and one layout script stopped while
the kit's PCell library loaded: the library writes a preprocessed module under
a fixed name in the temporary folder and deletes it after import, so the other
build had already removed it. ``make layout`` now gives each tree its own
temporary folder (build/tmp).

Gate fringe dropped by the finger count
---------------------------------------
The merged extraction and the schematic wrote each MOS with ng, and the kit's
model divides the gate's outer fringe capacitance by ng, so both carried one
finger's fringe where Magic's finger devices carry their own: about 1.2 pF over
the core. On Magic's own netlist S21 flatness read 1.89 dB at slow and 2.47 dB
at fast_hot, past the 1.5 dB limit, where the merged netlist had read 0.99 and
1.40 dB. layout/merge_fingers.py now merges only identical fingers and writes
each group as one finger with m, and the schematic writes every device of the
core as its drawn finger with m, so both simulate as Magic's netlist does. The
core was then re-closed on that netlist.

Output snubber loading the band
-------------------------------
With the fringe in place, S21 at 1.7 GHz fell 2.6 dB below its value at 0.4 GHz
at fast_hot. The output snubber (0.73 pF with 44 ohm from OUT to VDDO) was
about 135 ohm at 1.7 GHz beside the 50 ohm load and took about 1.5 dB of the top of
the band from it, and 10 % more capacitance at the wcs corners added to that.
It is now 0.15 pF with 80 ohm, which still holds mu above 1.09 to 10 GHz
because the larger resistor damps the 6 GHz resonance as well.

Operating point with the pin diodes
-----------------------------------
With the ESD diodes at the pins, the noise deck, which holds two amplifiers,
found no operating point at slow_cold, and the startup deck's forced start
found none at slow_cold with the start-up device disabled, so the planted
start-up fault read as an error rather than a failure. Both decks now set
nodes of the bias core (and the noise deck G and IN) to their working levels
before the operating point.

Model IIP3 above the transistors'
---------------------------------
The model took its only nonlinearity from a DC sweep of the output pair, one
saturating cubic shared by every pair current, and its IIP3 read 1.5 to 4.2 dB
above the extracted core's two-tone at the same corner. At 1.2 GHz the pair's
tail node carries signal, so the DC cubic does not describe the pair there, the
input stage distorts as well (more than the pair at fast_hot), and the
second-order products of both stages return through the two loops as
third-order ones. The model now carries second- and third-order terms in the
input device, at node A, in a current from IN to A and in each pair path,
fitted to two-tone runs of the opened loop, one driven at IN and one at GPR.

Pair current returned through VDDO in the model
-----------------------------------------------
With the new terms the model's IIP3 was still 0.68 dB off at slow_cold. The
model returned the pair's OUT current through VDDO, while in the circuit both
sides of the pair return through the tail to VSS, so the ground wires carried
a different current at the fundamental and at 2.4 GHz. Both sides now return
to VSS, and the error at slow_cold fell to 0.03 dB.

Blocker at twice the tone frequency
-----------------------------------
A blocker at exactly 2.4 GHz mixes with the 1.2 GHz tone to a product at 1.2
GHz, on top of the tone, so the gain read under it depends on the relative
phase of the two sources (1.82 dB of drop at typical against 2.74 dB with the
blocker at 2.42 GHz). The blocker bench places the blocker at 2.42 GHz, where
that product falls at 1.22 GHz and the fit over whole 20 MHz periods separates
it from the tone.

VDDO wire inside the output loop
--------------------------------
RO and the output snubber return to VDDO, which has one bond wire and one pad,
so that wire rang with the capacitance on VDDO near 6 GHz inside the output
loop. Stability rested on the nominal wire and pad: at fast, mu fell to 0.978
with the VDDO wire at 1.05 nH, 0.490 at 1.3 nH and 0.872 with the VDDO pad at
120 fF, and mu' was 1.010 at 6.2 GHz with the nominal package. lna_decap now
damps VDDO to VSS with 2 pF in series with 40 ohm of rsil, near sqrt(L/C) of
that resonance, and the wire still carries VDDO's current in band. The damping
costs 0.02 dB of S21 at fast_hot and 1.7 GHz. Row mu_package holds mu above 1
over 81 combinations of the wire groups and pads at every corner.

Stability with the detector enabled
-----------------------------------
With TEST high and the nominal package, mu fell to 0.980 at slow_cold (7.25
GHz) and 0.963 at fast (6.2 GHz), the enabled detector's load at OUT moving
the same VDDO resonance. With VDDO damped, row mu_test reads 1.185 or more at
every corner, and mu' 1.079 or more.

VG1 buffer starved by RD2
-------------------------
VG1 came from a replica of M1, which missed IN's DC level by 14 to 24 mV, so
RD2 returned 84 uA (typical) to 138 uA (fast) from X into VG1, about twice the
buffer's standing sink. At fast the output device carried 3.1 uA and VG1 sat
24 mV above its reference. The block bench left RD2 out, so its overshoot row
was taken on a buffer that regulated. VG1's reference is now IN's own DC
level through 50 kohm and 2 pF, which the shunt loop holds equal to X's, so
RD2 carries no standing current. The buffer itself had a systematic offset of
9 to 23 mV, because its pseudo-differential input devices had no tail and its
mirror diode needed 0.84 to 0.9 V at their current, which put one input device
in triode at slow_cold. It is now a tailed pair with a low-V_SG mirror and a
Miller-compensated output device of 150 uA design current. VG1 sits within 1.6
mV of IN at every corner and crossing, and the block bench loads VG1 with the
amplifier's own RD2 current (rows vg1_buffer_current and vg1_buffer_overshoot).

Output pair at slow_cold
------------------------
M3 carried 58.7 % of the output tail at slow_cold (2.11 mA against 1.48 mA),
outside the 45 to 55 % of core_balance, which then ran at typical, slow and
fast only. RD2 took 78 uA more from X there, and M12's reference gave 44 % of
the replica tail, because its diode's V_SG at ss left the cascode M12C 0.08 to
0.24 V of drain voltage, so the reference fingers sat below the tail's drain
voltage. With RD2's standing current gone, the reference still gave 39.5 % at
ss with bcs passives, 85 C and 1.08 V, where M3 carried 58.4 % and the noise
figure read 4.62 dB. M12 and its diode are now made of 12 um units at half the
current density, which leaves M12C saturated, and core_balance runs at the
five corners.

Nodeset on IN and the S-parameters
----------------------------------
A nodeset on IN and VG1 in the sp bench brought every package case's operating
point to convergence, but at slow_cold the S-parameters taken after it read
S21 0.65 dB low against the same operating point reached without that nodeset
and against the function bench's transient gain. The sp bench converges the
package cases with rshunt of 1 Gohm on every node, which moves S21 by less
than 0.02 dB, and it now sets G and IN, but not VG1, to their working levels
(see the operating points after the level-shifter change below).

Flatness at ff with wcs passives, 85 C and 1.32 V
------------------------------------------------
S21 flatness read 1.562 dB at ff with wcs passives, 85 C and 1.32 V, where S21
fell from 14.77 dB near 0.5 GHz to 13.21 dB at 1.7 GHz, against 1.32 dB at
fast_hot, the same case at 1.08 V. The loop gain at G was about the same at the
two supplies, but at 1.08 V the voltage at IN rose by 0.7 dB relative to the
source from 0.5 to 1.7 GHz and offset the fall from IN to G, while at 1.32 V it
stayed flat. No corner or crossing took this case, which is now the row
s21_flatness_fast_hot_1v32 and the crossing ff_wcs_hot. CLS went from 1.5 to
3.6 pF, so G keeps more of A's signal against its own capacitance at the top of
the band. RA went from 0.94 to 0.47 kohm with M9 from 46 to 40 units, so M1
keeps its current and the lower resistance at A takes back the gain that the
larger CLS adds lower in the band. The fall from IN to G from 0.5 to 1.7 GHz at
that crossing is now 0.63 dB against 1.36 dB, and the flatness there reads
1.167 dB on the extracted core. S21 at 1.2 GHz fell by 0.25 to 0.76 dB over
the five corners, and compression, IIP3 on the transistors and the blocker's
drop at slow_cold improved by 0.25, 0.99 and 0.20 dB with it.

Operating points after the level-shifter change
-----------------------------------------------
With the larger CLS and the lower RA, the loop, startup, det, compression,
toggle and float_test benches found no operating point at the ss_bcs_cold
crossing, six of the 81 package cases of the sp bench found none at the
ss_bcs_hot crossing, and the noise bench reached one at slow_cold only through
ngspice's transient fallback. Each failed solve ended on the IN pin's diode to
VDD, because IN has no DC path of its own. These benches and the sp bench now
set G and IN to their working levels before the operating point, as the noise
bench did. On the present circuit the sp bench then gives the same S21, S11
and flatness to 0.01 dB at the five corners and five crossings as without
those two nodesets, the loop bench reaches the sp bench's node voltages within
0.3 mV at ss_bcs_cold, and five mismatch samples repeat their figures within
0.0001 dB. The noise bench also runs with 1 Gohm from every node to ground, as
the sp bench does, which raises NF by at most 0.003 dB.

Substrate ties beyond the reach of LU.b
---------------------------------------
The tail rows and the cascode row had substrate ties only at the ends of their
devices, which are 61.5 to 81.3 um long, so the middle of each lay up to 41 um
from a tie, where LU.b allows 20 um for every part of the N+ active outside
NWell. The kit's deck that signoff runs passes an N+ active shape when any part
of it touches the grown ties, so DRC passed. Each of these rows now has a
contacted p+ tie along its whole length under its VSS track, strapped to the
track, and one runs under the ground band below RF, where M1's corner stood
20.00 um from the nearest tie. layout/latchup.py checks the rule on every part
of the N+ active in ``make layout``.
