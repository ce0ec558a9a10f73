wavecatch-lna datasheet
=======================

wavecatch-lna is a wideband low-noise amplifier for 0.4 to 1.7 GHz, delivered as
hard IP in IHP SG13G2 with sg13_lv MOS at 1.2 V and no inductor on chip. It is a
dual-loop power-to-current amplifier. A cascoded common-source input stage
drives node G through a level shifter. G drives an output pair, which delivers
the output as a current into the 50 ohm load, and a replica pair scaled to half
of it. The replica's current returns through two feedback networks: folded into
the input device's source resistor RF (the series loop) and through RD1 to the
input (the shunt loop). Both loops close through G. The series loop sets the
gain and the shunt loop the input impedance where the loop gain at G is well
above 1, which is the low end of the band (1.06 to 1.44 at 0.4 GHz over the
corners). The loop gain falls to 0.47 to 0.68 at 1.7 GHz, so in the upper half
of the band the open-loop response and the lead capacitors across RF and RD1
hold S21 and S11 (the loop gain table below). A constant-gm bias with start-up feeds both pairs,
and a square-law power detector on OUT, enabled by the TEST pin, serves
production test.

The IP has no clocked logic. TEST is a static pin buffered by two transistor
inverters inside lna_det, so no RTL, synthesis or place-and-route view exists,
and the sign-off reports its logic, Liberty and timing checks as not applicable
for that reason.

Pins
----

.. list-table::
   :header-rows: 1

   * - Pin
     - Direction
     - Level
     - Function
   * - IN
     - input
     - RF, DC of about 0.45 to 0.6 V set on chip
     - amplifier input, matched to 50 ohm; couple the source through a DC block
   * - OUT
     - output
     - RF current, DC at the supply through an off-chip bias tee
     - amplifier output into 50 ohm; couple the load through a DC block
   * - TEST
     - input
     - CMOS, with a 100 kohm pull-down on chip
     - high enables the power detector; low or open is normal operation
   * - DET
     - output
     - DC with TEST high, 0.77 to 1.19 V from -40 to -20 dBm at the input over
       typical, slow and fast; pulled to VSS with TEST low
     - detector output into 1 Mohm and 10 pF, rising with the power at OUT
   * - VDD
     - supply
     - 1.08 to 1.32 V
     - core, bias and detector supply, two bond wires
   * - VDDO
     - supply
     - the same level as VDD
     - return of the output pair's M4 side, one bond wire, damped to VSS on chip
   * - VSS
     - ground
     - 0 V
     - ground, four bond wires

Pin protection and supply order
-------------------------------

IN, OUT, TEST and DET each carry the kit's 2 kV diode pair, diodevdd_2kv to
VDD and diodevss_2kv to VSS. The 2 kV rating is the one the kit gives these
cells, and it assumes a supply clamp; no discharge was simulated here. The clamp from VDD and VDDO to VSS is
not part of the IP and must be provided by the chip's pad ring. TEST reaches
the detector's inverters through a 2.07 kohm rppd.

OUT sits at the supply through the board's bias tee, and its diode to VDD
conducts whenever that supply is above VDD. A bias-tee supply that comes up
before VDD therefore feeds VDD through the diode, so VDD must rise with or
before the bias-tee supply and fall with or after it.

Operating conditions
--------------------

.. list-table::
   :header-rows: 1

   * - Condition
     - Range
   * - Supply, VDD and VDDO
     - 1.08 to 1.32 V
   * - Temperature
     - -40 to 85 C
   * - Source and load
     - 50 ohm, each through a 100 pF DC block
   * - Output bias
     - 1 uH bias tee from the supply
   * - Package, as characterised
     - 1 nH bond wire with a Q of 20 at 1.2 GHz and an 80 fF pad on every pin,
       four wires in parallel on VSS and two on VDD

Every figure below is given at these corners:

.. list-table::
   :header-rows: 1

   * - Corner
     - MOS
     - Supply
     - Temperature
     - Resistors and capacitors
   * - typical
     - tt
     - 1.2 V
     - 27 C
     - typical
   * - slow
     - ss
     - 1.08 V
     - 85 C
     - wcs
   * - slow_cold
     - ss
     - 1.08 V
     - -40 C
     - wcs
   * - fast
     - ff
     - 1.32 V
     - -40 C
     - bcs
   * - fast_hot
     - ff
     - 1.08 V
     - 85 C
     - wcs

The crossings named in the crossings reference (``make crossings``) are
given there. Other crossings of these ranges, such as tt MOS with wcs or bcs
passives, are not run.

Characteristics
---------------

Unless a table says otherwise, figures come from one ``signoff run
signoff/lna.toml`` on the project's sign-off machine, with lna_core as drawn and
extracted (``make extract``) and lna_bias, lna_det and lna_decap as schematics.
A figure marked model comes from the Verilog-A model fitted at the same corner
by the model bench. The tables are written by doc/datasheet.py from that run.

.. include:: datasheet_results.rst

The output is a current into the load, not a matched source: RO (555 ohm)
and the output pair set an output reflection near -2 dB (the S22 table above),
so the gain holds its figure only into the 50 ohm load named in the operating
conditions.

.. image:: lna_curves.png

S21, S11 and the noise figure at the five corners on the extracted core, drawn
by doc/plots.py from the same run.

The linearity table below was made by ``make linearity`` on the circuit
before VG1 was centred on IN and the output pair split evenly, when M3
carried up to 58.7 % of the output tail, and it has not been run again since.
The compression, iip3_transistors and model_iip3_error rows of the results
table come from the present circuit.

.. include:: linearity.rst

IIP3 is taken on the extracted core in every sign-off by the two-tone bench
(1.2 and 1.22 GHz, -40 dBm a tone, the worse of the two third-order products),
and the model bench runs the same deck beside the model's own two-tone. The
input P1dB of the extracted core comes from ``make linearity``, which steps a
single tone from -40 to -20 dBm, because a power sweep on the transistors is
too long for every sign-off. The table above gives both figures from that run,
transistors and model side by side, and the iip3_transistors and
model_iip3_error rows in the results table give the sign-off's own figures.

The compression row (gain at -27 dBm within 0.5 dB of the gain at -40 dBm)
holds at typical, fast and fast_hot (-0.43 to -0.48 dB) and is missed at slow
(-0.55 dB) and slow_cold (-1.00 dB), and IIP3 stays below its -12 dBm target
at every corner (-18.61 dBm at slow_cold). Eight design attempts are recorded
in doc/attempts/, with the compression budget, all taken while M3 carried up
to 58.7 % of the output tail. With the pair split evenly, M3 carries less
standing current and its tone current at -27 dBm reaches the edge of its
half-tail sooner. At slow_cold the constant-gm reference, and with it the
output tail, falls at cold. At 1.08 V and -27 dBm node A also swings by about
120 to 155 mV peak between M9 and M2 (fast_hot, slow and slow_cold), so the
input stage's headroom enters as well.

Blocking
--------

A -20 dBm blocker at 2.42 GHz lowers the gain of a -60 dBm tone at 1.2 GHz by
2.2 to 4.1 dB over the five corners, most at slow_cold (the blocker_desense
row, from the blocker bench of the same sign-off). The blocker alone drives
2.4 to 3.4 mA peak into the load, 0.8 to 1.4 times the output half-tail, so a
receiver that must tolerate such an aggressor needs a filter ahead of the
amplifier.
The blocker sits 20 MHz off twice the tone frequency so that its mixing product
with the tone falls beside the tone and not on it.

Detector
--------

With TEST high, DET rises monotonically with the power of a 1.2 GHz tone at the
input. The det_monotonic, det_slope and det_settling rows in the table above
give its test range from -33 to -27 dBm. det_settling is the time after each 1
dB step for DET to enter and stay within a tenth of that step's rise of its
settled level. The transfer from -40 to -20 dBm, tabulated under Detector
transfer above, is drawn below from ``make detector``. Because the detector is
square-law, its rise per dB grows with the power, so the least rise is that of
the first step from -40 dBm.

.. image:: lna_detector.png

When TEST rises with a tone present, DET needs up to about 390 ns (fast_hot)
to come within 0.9 mV of its settled value, a tenth of a 1 dB step at the
bottom of the test range (the det_enable row, at most 500 ns, from the
det_enable bench of the same sign-off). A tester must therefore wait at least
500 ns after raising TEST before it reads DET, and the det_settling figure then
applies to each later change of the input power.

With TEST low the detector draws at most the det_idle_current row's figure, and
it adds at most the det_nf_cost row's figure to the noise figure.

Stability
---------

The amplifier's two loops both pass node G, so a single probe at G gives the
whole loop gain. The phase_margin and mu rows in the table above give its
margins. The loop gain and phase at every corner are drawn below from the same
run's loop bench.

The amplifier is unconditionally stable from 0.1 to 10 GHz with the nominal
package (row mu), over the assembly's spread (row mu_package) and with TEST
high (row mu_test). mu_package takes every combination of each wire group at
0.7, 1 and 1.3 nH (signal IN OUT TEST DET, supply VDD VDDO, ground VSS, each
wire's resistance following its inductance at a Q of 20 at 1.2 GHz) and the
pads at 60, 80 and 120 fF, 81 cases at each corner, so every group moves on its
own and all together. The package tolerance and test mode tables under
Characteristics give the least mu and mu' of each case with its frequency.

VDDO has one bond wire and one pad, and the output network (RO and the output
snubber) returns to it, so the wire would ring with the capacitance on VDDO
near 6 GHz inside the output loop. lna_decap damps VDDO to VSS with 2 pF in
series with 40 ohm of rsil. A second VDDO wire is not needed.

.. image:: lna_loop.png

.. include:: mismatch_long.rst

The s21_mismatch row itself runs 40 fixed-seed mismatch samples at slow in
every sign-off, and the first 40 samples of the long run repeat them.

Model
-----

model/lna.va is a two-port written as its equations, compiled by OpenVAF. It
holds:

- an input admittance (capacitance, conductance and the input snubber), the
  input device's gate capacitance to its source and to node A, and input noise
  voltage e_n and current i_n,
- the input device's transconductance gm1 with its body transconductance gmb1,
  whose drain current reaches node A through two cascode poles and a zero,
- node A (r_a, c_a) and the level shifter (r_ls, c_ls) to node G, with G's
  capacitance and conductance,
- the output and replica pairs as four paths driven by node G (the OUT side,
  the VDDO side, the fold and the shunt), each returning to VSS through the
  tail, each limited by v_sat tanh(v / v_sat) for large drive,
- second- and third-order terms in the input device, at node A, in a current
  from IN to node A (the cascode node's products coupled back through the
  input device's gate-drain capacitance) and in each pair path, each a short
  polynomial in its control voltage and that voltage's rate of change,
- the output resistance RO with the output capacitance, the snubber and
  VDDO's damping to VSS,
- the series loop, the replica current folded into S through a fold pole, with
  RF and its bypass, and the shunt loop, the replica current into X returned to
  IN through RD1 and its lead capacitor and to VG1 through RD2.

The model bench (``signoff sim signoff/lna.toml model``) fits it at each corner
from block simulations of that corner on the extracted core, never from the
closed-loop S21 it is compared with:

- the open-loop core with GSH and GPR apart, driven in turn at IN, GPR, OUT and
  GSH, which gives the input stage, the pole at A, the pair, replica and fold
  currents and the feedback networks,
- a DC sweep of GPR, which gives the pair's limit v_sat,
- two tones at 1.2 and 1.22 GHz at IN with GPR held, and at GPR with IN held,
  both with the loop open at G, whose second- and third-order products give
  the nonlinear terms through a Volterra solution of the model's own network,
- the feedback resistors and capacitors of lna_core and VDDO's damping in
  lna_decap, each simulated alone,
- a .noise run of the core with its input shorted and open, which gives e_n
  and i_n at 1.2 GHz.

The linear fit covers 0.2 to 3 GHz, and VG1's conductance is fitted again from
10 to 200 MHz, where the two-tone beat lies. The bench then runs the model with
package and board, compares its S21 at 1.2 GHz with the extracted core's at the
same corner (model_agreement), reads its S11 (model_s11) and its IIP3 from a
two-tone run at 1.2 and 1.22 GHz with -40 dBm a tone (iip3). It also runs the
extracted core's two-tone deck at the same corner and level, and
model_iip3_error holds the two IIP3 figures within 1 dB. The model has no reverse path, so
its S12 is zero, and it carries neither the detector nor the supply pins. Its
two noise sources are uncorrelated. With a 50 ohm source its noise figure at
1.2 GHz (nf_model_db in the model table) reads within 0.07 dB of the
extracted core's at the same corner (0.05 dB above it at slow_cold, up to 0.06
dB below it at fast_hot), from the noise bench of the same run.

Views
-----

.. list-table::
   :header-rows: 1

   * - View
     - Where
     - Made by
   * - Schematic netlists
     - circuits/
     - hand-written SPICE
   * - Core layout (GDS)
     - build/layout/lna_core.gds
     - ``make layout``
   * - Extracted core
     - build/extracted/lna_core_merged.spice
     - ``make extract``
   * - S-parameters, one Touchstone file a corner, 0.1 to 10 GHz
     - build/touchstone/lna_CORNER.s2p
     - ``make touchstone``
   * - Behavioural model and its card at a corner
     - model/lna.va, build/signoff/lna/spec/model/CORNER/model/model_card.spice
     - the model bench

Each Touchstone file holds the sp bench's sweep with the reference planes at
the board's ports, so the pads, bond wires, DC blocks and bias tee are inside
it.

.. image:: lna_core_layout.png

The drawn core, 518.5 by 239.2 um, as layout/plot.py draws it.

Open items
----------

Four items stay open, each after its recorded attempts:

- compression, missed at slow and slow_cold, worst -1.00 dB at slow_cold
  (eight attempts),
- IIP3 on the transistors, -14.97 to -18.61 dBm against the -12 dBm target
  (four attempts, those of compression 5 to 8),
- the blocker's desensitisation, 2.2 to 4.1 dB against the 1 dB target (the
  same four attempts),
- the 4.3 dB noise-figure design target at ss with bcs passives, 85 C and
  1.08 V, missed with 4.41 dB on the extracted core, where the specification's
  4.5 dB row holds at the five corners and at that crossing (three attempts).

The stretch rows are printed and gate nothing. The model's IIP3, which the
stretch row iip3 reads at -40 dBm a tone, stays below its -8 dBm stretch at
every corner.
