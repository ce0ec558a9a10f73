# wavecatch-lna

wavecatch-lna is a wideband low-noise amplifier, 0.4 to 1.7 GHz, delivered as
hard IP in IHP SG13G2 with sg13_lv MOS at 1.2 V and no inductor on chip. It is a
dual-loop power-to-current amplifier with indirect feedback: the output pair
drives the 50 ohm load as a current, and a replica pair scaled to it returns a
copy of that current through a series network (the fold into RF) and a shunt
network (RD1 and RD2). A constant-gm bias with start-up feeds both pairs, and a
square-law power detector behind the TEST pin serves production test.

The two networks set the gain and the input impedance only where the loop gain
at G is well above 1. That holds at the low end of the band, where the loop
gain is 1.06 to 1.44 at 0.4 GHz. It is 0.64 to 0.88 at 1.2 GHz and 0.47 to 0.68
at 1.7 GHz (the loop table below), so over the upper half of the band S21 and S11
follow the open-loop response, shaped by the lead capacitors across RF (C_RF)
and RD1 (CD1). Every femtofarad at IN, node A and G moves the figures there, and
the core is therefore designed on Magic's capacitance of the drawn fingers.

```
 board                         chip (lna_top)
 50R - 100 pF - wire+pad - IN -+- M1/M2 cascoded CS -A-[R_LS||C_LS]- G -+- M3/M4 output pair, M3C/M4C - OUT - pad+wire - 100 pF - 50R
                               |      |                                 |                                   |    bias tee
                               |      S - RF||C_RF - VSS                +- M5/M6 replica pair (1/k)          R_O, snubber to VDDO
                               |      ^                                       | D5            | X
                               |      +------ fold M10, M11 ------------------+               |
                               +----------------- RD1||C_D1 ------------------------------------+- RD2 to VG1
 lna_bias: constant-gm core, start-up, VBN VBP VCAS VREF, VG1 at IN's DC level      lna_det: TEST buffer, square-law detector on OUT, DET follower
 lna_decap: VDD decoupling, damped RC on VDDO
```

## Pins

| Pin | Direction | Level | Function |
|---|---|---|---|
| IN | input | RF; DC of about 0.45 to 0.6 V set on chip, so the source couples through a DC block (100 pF on the bench) | amplifier input, matched to 50 ohm from 0.4 to 1.7 GHz |
| OUT | output | RF current; DC from the board supply through a bias tee, coupled to the load through a DC block | amplifier output into 50 ohm |
| TEST | input | CMOS, VSS or VDD, with a 100 kohm pull-down on chip | high enables the power detector for production test; low or open is normal operation |
| DET | output | DC with TEST high, 0.77 to 1.19 V from -40 to -20 dBm at the input over typical, slow and fast; pulled to VSS with TEST low; drives 1 Mohm and 10 pF | detector output, rising with the power at OUT |
| VDD | supply | 1.08 to 1.32 V | core, bias and detector supply, two bond wires |
| VDDO | supply | the same level as VDD | return of the output pair's M4 side, kept apart from VDD, one bond wire, damped on chip |
| VSS | ground | 0 V | ground, four bond wires |

IN, OUT, TEST and DET each carry the kit's 2 kV diode pair (diodevdd_2kv to
VDD and diodevss_2kv to VSS), and TEST reaches its inverters through a 2.07
kohm rppd. The supply clamp from VDD and VDDO to VSS belongs to the chip's pad
ring and is not part of the IP. OUT's diode to VDD conducts when the bias-tee
supply leads VDD, so VDD must come up with or before the supply of the output's
bias tee.

The IP has no clocked logic. TEST is a static pin buffered by two transistor
inverters inside lna_det, so there is no RTL, no OpenROAD flow and no logic
fault, and signoff reports its logic, Liberty and arc checks as not applicable
with the reason the configuration gives.

## Blocks

| Block | File | Ports |
|---|---|---|
| lna_core | circuits/lna_core.spice, layout/lna_core.py | IN OUT VDD VDDO VSS VBN VBP VCAS VREF VG1 GSH GPR |
| lna_bias | circuits/lna_bias.spice | VDD VSS VBN VBP VCAS VREF VG1 INS |
| lna_det | circuits/lna_det.spice | RF TEST DET VDD VSS VBN |
| lna_decap | circuits/lna_decap.spice | VDD VDDO VSS |
| lna_esd | circuits/lna_esd.spice | IN OUT TEST DET TEST_GATE VDD VSS |
| lna_top | circuits/lna_top.spice | IN OUT TEST DET VDD VDDO VSS |

Node G of the core is brought out as two ports, GSH on the level-shifter side
and GPR on the pair gates, and lna_top joins them. The loop bench opens that
join for its probe, which works the same on a drawn and extracted core. The
loop bench, the noise bench's copy without the detector and the model's block
decks instantiate lna_esd like lna_top, so every deck sees the pin diodes.

lna_bias takes IN's DC level at INS through 50 kohm and 2 pF and holds VG1 at
it, so RD2 carries no standing current.

The pads, bond wires, dc blocks, bias tee and meter are bench models in
benches/package.spice and benches/board.spice. Each wire group's inductance
(l_signal, l_supply, l_ground) and the pad capacitance (c_pad) are deck
parameters, 1 nH and 80 fF by default.

## Results

Every figure below is from one `signoff run signoff/lna.toml` (signoff 1.6c, run
on 2026-12-25 on this tree's circuits and benches) with lna_core as drawn and
extracted (build/extracted/lna_core_merged.spice, each device as its drawn
finger with m) and the bias, detector, decoupling and pin-protection blocks as
schematics, at the four locked corners and the project's fifth: typical (tt,
1.2 V, 27 C), slow (ss, 1.08 V, 85 C, wcs), slow_cold (ss, 1.08 V, -40 C, wcs),
fast (ff, 1.32 V, -40 C, bcs) and fast_hot (ff, 1.08 V, 85 C, wcs). The rows
marked fast temp=85 vdd=1.08 are the project's own at ff with bcs passives,
and the row marked fast_hot vdd=1.32 is fast_hot at the top of the supply range.
In-band figures are taken from 0.4 to 1.7 GHz with both edges as points.
Mismatch is 40 fixed-seed samples at slow. The rows model_agreement, iip3,
model_s11 and model_iip3_error come from the Verilog-A model, fitted at each corner by the model
bench. The table is printed by doc/results.py from that run's values.

The run ended in SIGNOFF OPEN with three rows open, each on signoff/pending
with its recorded attempts (doc/attempts/): compression misses at slow and
slow_cold (worst -1.00 dB at slow_cold, eight attempts) and holds at the other
three corners, iip3_transistors reads -14.97 to -18.61 dBm against its -12 dBm
target, and blocker_desense 2.16 to 4.10 dB against its 1 dB target (four
attempts each, those of compression 5 to 8). All three moved with the output
pair's even split (core_balance) and with the gain at 1.2 GHz, as
signoff/pending says. The amplifier is unconditionally stable over the
package's spread (mu_package, 81 combinations of wire groups at 0.7, 1 and 1.3
nH and pads at 60, 80 and 120 fF at each corner, least 1.076 at fast) and with
TEST high (mu_test, least 1.187). The VG1 buffer carries 122 to 170 uA against
its 150 uA design current (vg1_buffer_current). The model's IIP3 agrees with
the transistors' within 0.23 dB (model_iip3_error), and DET settles within 393
ns of TEST rising (det_enable). The stretch row iip3 is printed and missed
(the model reads -15.1 to -18.5 dBm at -40 dBm a tone against -8 dBm); the
stretch row core_area is the drawn core's bounding box. All three planted
faults were caught: rd2_to_vss on s21, rd2_to_vss_model on the model's
model_s11, and startup_gate_vss on startup. signoff/lna_core.toml signs the
drawn core off on its own at the five corners with DRC, LVS, core_balance
(48.5 to 53.3 %) and the replica fault.

signoff/pending also holds the project's own items. The 4.3 dB noise-figure
target at ss with bcs passives, 85 C and 1.08 V is missed (4.41 dB, three
recorded attempts), where the specification's 4.5 dB row holds at the five
corners and at that crossing.

| Row | Limit | Unit | typical | slow | slow_cold | fast | fast_hot |
|---|---|---|---|---|---|---|---|
| s21 | at least 10 | dB | 15.43 | 14.17 | 14.99 | 15.14 | 13.8 |
| s21_flatness | at most 1.5 | dB | 0.7048 | 0.6537 | 0.7623 | 0.6918 | 0.9951 |
| s11 | at most -8 | dB | -17.48 | -11.56 | -9.325 | -15.39 | -13.9 |
| nf | at most 4.5 | dB | 3.51 | 4.289 | 3.164 | 3.116 | 4.2 |
| s21_mismatch | at least -1, at most 1 | dB |  | -0.56 to 0.33 (40 samples) |  |  |  |
| phase_margin | at least 55 | deg | 105.9 | 131.6 | 121.5 | 110.5 | 123.5 |
| mu | at least 1 |  | 1.189 | 1.19 | 1.184 | 1.203 | 1.19 |
| startup | at least 0.9, at most 1.1 |  | 1 | 1 | 1 | 1 | 1 |
| power | at most 20 | mW | 19.68 |  |  |  |  |
| det_monotonic | at least 1 |  | 1 | 1 | 1 | 1 | 1 |
| det_slope | at least 2 | mV/dB | 8.256 | 5.887 | 8.164 | 7.458 | 5.708 |
| det_settling | at most 200 | ns | 120.5 | 146.3 | 145.5 | 97.94 | 144.7 |
| function_typical | at least 10 | dB | 16.06 |  |  |  |  |
| function | at least 10 | dB | 16.06 | 14.74 | 15.66 | 15.7 | 14.56 |
| model_agreement | at most 0.5 | dB | 0.1018 | 0.1361 | 0.06189 | 0.06492 | 0.1052 |
| iip3 | at least -8 | dBm | -15.14 | -15.41 | -18.51 | -15.25 | -15.34 |
| det_nf_cost | at most 0.2 | dB | 0.002719 | 0.004155 | 0.002554 | 0.002057 | 0.004564 |
| core_area | no limit | um2 |  |  |  |  | 1.24e+05 (the bounding box of lna_core) |
| mu_package | at least 1 |  | 1.131 (least of 81) | 1.148 (least of 81) | 1.146 (least of 81) | 1.076 (least of 81) | 1.147 (least of 81) |
| mu_test | at least 1 |  | 1.192 | 1.192 | 1.187 | 1.189 | 1.192 |
| model_s11 | at most -8 | dB | -22.44 | -17.63 | -15.89 | -19.04 | -17.39 |
| model_iip3_error | at most 1 | dB | 0.1794 | 0.155 | 0.1047 | 0.2245 | 0.1169 |
| s21_fast_hot | at least 10 | dB |  |  |  |  | 14.75 (fast temp=85 vdd=1.08) |
| s21_flatness_fast_hot | at most 1.5 | dB |  |  |  |  | 0.3712 (fast temp=85 vdd=1.08) |
| s21_flatness_fast_hot_1v32 | at most 1.5 | dB |  |  |  |  | 1.168 (fast_hot vdd=1.32) |
| s11_fast_hot | at most -8 | dB |  |  |  |  | -13.49 (fast temp=85 vdd=1.08) |
| compression | at least -0.5, at most 0.5 | dB | -0.4251 | -0.546 | -0.9995 | -0.4766 | -0.4791 |
| iip3_transistors | at least -12 | dBm | -14.97 | -15.56 | -18.61 | -15.03 | -15.22 |
| blocker_desense | at least -1, at most 1 | dB | 2.64 | 2.506 | 4.098 | 2.379 | 2.161 |
| test_toggle | at least -0.1, at most 0.1 | dB | -0.003306 | -0.002848 | 0.003655 | -0.003786 | -0.002537 |
| test_toggle_det | at most 10 | mV | 1.543 | 1.356 | 0.9695 | 1.653 | 1.562 |
| det_enable | at most 500 | ns | 319.2 | 372.5 | 344.4 | 263.6 | 392.9 |
| vg1_buffer_overshoot | at most 13 | % | 0 | 0 | 0 | 0 | 0 |
| vg1_buffer_current | at least 30 | uA | 153.4 | 140.1 | 146.7 | 169.5 | 122.5 |
| det_idle_current | at most 1 | uA | 0.001485 | 0.002562 | 5.376e-05 | 0.001238 | 0.0714 |

The loop gain at G, from the same run's loop bench:

| Corner | 0.4 GHz | 1.2 GHz | 1.7 GHz | Phase margin (deg) |
|---|---|---|---|---|
| typical | 1.44 | 0.86 | 0.65 | 105.9 |
| slow | 1.06 | 0.64 | 0.48 | 131.6 |
| slow_cold | 1.13 | 0.64 | 0.47 | 121.5 |
| fast | 1.39 | 0.88 | 0.68 | 110.5 |
| fast_hot | 1.16 | 0.66 | 0.50 | 123.5 |

![S21, S11 and noise figure at the five corners](doc/lna_curves.png)

The curves are drawn by doc/plots.py from the same run, as are the loop gain
and phase below.

![Loop gain and phase at the five corners](doc/lna_loop.png)

doc/datasheet.rst is the reference manual for an integrator: every row with its
worst figure, corner and source, output match and isolation, start-up, branch
currents, area, linearity from the model against the extracted core, the
detector transfer from -40 to -20 dBm and the model's parameters.

## Model

model/lna.va is a two-port written as its equations and compiled by OpenVAF: the
input admittance and noise, the input device with its body effect and cascode
poles, node A and the level shifter to G, the output and replica pairs as four
limited paths from G, second- and third-order terms in the input stage and the
pairs, the output network with VDDO's damping, and both feedback loops closed through G. The model
bench (benches/model_bench.py, bench model) fits it at each corner with
model/fit.py from block simulations of that corner on the extracted core: the
open-loop core with GSH and GPR apart, a DC sweep of the pair, two tones at IN
and at GPR with the loop open, the feedback resistors and capacitors alone, and
a .noise run. It never reads the closed-loop S21 or two-tone it is compared
with. The bench runs the extracted core's two-tone deck at the same corner and
prints both IIP3 figures (model_iip3_error). The planted RD2 fault is entered twice,
once on spec:s21 and once on the model's model_s11, so the circuit fault also
moves a figure of the model.

## Layout of the core

![lna_core as drawn](doc/lna_core_layout.png)

layout/lna_core.py draws lna_core with klayout.db and the kit's PCells, with the
schematic's sizes as constants, and writes build/layout/lna_core.gds. The input
stage sits along the south (IN) edge, with RF under M1 and the TopMetal2 ground
band below it. The output pair and its cascodes sit along the north (OUT) edge.
Each device row has Metal3 tracks above and below it, and most tracks run east
to the Metal4 trunk of their net. The capacitors fill the east side. The four
CRF units stand on the ground band and join S on TopMetal1, and the others reach
their trunks through TopMetal2 straps.

The loop nets (IN, A, GSH, X, T3, T5 and GPR) never enter the trunk channel.
Their tracks end at a short Metal4 riser of their own inside the device rows,
and their tracks keep extra space from the neighbouring ones. Their devices are
placed by the risers. RLS stands between the risers of A and GSH, with M9 and
M13 above it and CLS in the free strip west of M1, M2 and the RD bars. CD1
stands north of the RD unit bars, between the risers of IN and X, with its
bottom plate 2 um clear of the bar heads. The metal above a bar shifts its
value, so CD1 is kept off every bar to avoid an offset between RD1 and RD2. The
layout script prints the offset of CD1's centre from the array's centre and its
overlap of the RD1 and RD2 bars, and stops if the two overlaps differ in
proportion. M12 stands on the riser of X. CISN stands west of the riser of IN,
just above the ground band. RISN lies between its bottom plate and the band,
which its VSS end joins through a via stack.

Substrate ties stand at both ends of the tail, pair and cascode rows, between
the two cascodes, and at intervals along the pair row and the row of M2 above
M1. The shared-gate tail devices are 79.5 and 81.3 um long and each cascode
61.5 um, more than twice the 20 um reach of LU.b, so the two tail rows and the
cascode row also have a contacted p+ tie along their whole length, under the
row's VSS track and strapped to it. Another runs under the ground band below
RF, so all of M1 lies well inside the reach. The kit's deck that signoff runs
passes an N+ active shape when any part of it lies within the reach, so `make
layout` also runs layout/latchup.py, which grows the contacted p+ ties outside
NWell by 20 um, prints the farthest distance of the N+ active outside NWell
from them, and fails the build on any part left beyond.

M3 to M6 are one row of 15-finger units mirrored about its centre, with M3 and
M4 taking four units each, M5 and M6 two each, and a dummy at each end. The
tails M7, M8 and the two M12N fingers share one gate in two rows of two-finger
drain stripes, each row mirrored about the centre, with M12N in the middle.
RD1 and RD2 are nine interleaved unit bars between two dummy bars.

| Figure | Value |
|---|---|
| Bounding box | 518.5 by 239.2 um (124,012 um2) |
| Metal in series with RF | 67 mohm, as the script prints it per layer |
| DRC, kit deck as signoff runs it, without density or antenna rules | no errors |
| LU.b on every part of the N+ active outside NWell (layout/latchup.py) | farthest part 13.18 um from a contacted p+ tie, at most 20 um |
| LVS | 56 devices and 12 ports match |
| MOS devices extracted by Magic | 1015 fingers, merged to 45 groups of identical fingers |
| Wiring capacitance kept by the merge | 2376 fF of 2376 fF |

The wiring capacitance of a net below is the sum of the extracted capacitors
on it. Several of the larger remaining pairs join the terminals of one device
(a to src9 and d1, IN to d1 and s, x to src12, t5 to x and d5).

| Net | Wiring capacitance (fF) |
|---|---|
| IN | 73 |
| a | 81 |
| x | 73 |
| GSH | 32 |
| GPR | 40 |
| t5 | 89 |
| s | 344 |
| t3 | 171 |
| d1 | 152 |
| d5 | 141 |
| OUT | 102 |

signoff/lna_core.toml signs the core off on its own at the five corners.
Its one row, core_balance, runs benches/core_block.spice on the extracted core
with the schematic bias block and takes the share of the output tail that flows
into OUT against VDDO, which must lie between 45 and 55%. The configuration
also plants an open replica unit in the layout script, which LVS must catch.
The core is signed off on build/extracted/lna_core_merged.spice, which
layout/merge_fingers.py makes from Magic's netlist by merging identical finger
devices (the same nets, model, parameters and junction areas on each side, in
either orientation) and writing each group as its finger with m set to the
count. The kit's model divides the gate's outer fringe capacitance by ng, so a
device written with ng would carry one finger's fringe. Written with m, each
finger keeps its own. The merged netlist once simulated as Magic's netlist did
(doc/design_review.rst gives both side by side), but on the present core it
reads S21 up to 0.09 dB higher and S11 up to 0.16 dB lower than Magic's
netlist, an open item on signoff/pending. The schematic writes every MOS of the
core the same way, as its drawn finger with m.

## Use

Two commands do the whole set-up and check:

    make          # runs every bench once at the typical corner
    make test     # unit tests, then signoff run on every configuration in signoff/

The measurement code in measure/, the model's fit and the document generators
are Python with numpy, scipy, scikit-rf and matplotlib, and the unit tests use
pytest. requirements.txt pins their versions. Before the first step that runs
Python or signoff, make builds a virtual environment in build/venv with
`python3 -m venv` and installs requirements.txt into it, and it builds the
environment again whenever requirements.txt changes. The Makefile puts
build/venv/bin first on the PATH of every recipe, so the post and command of
each bench that signoff starts run in the same interpreter. The two commands
above therefore do the whole set-up on a machine that has python3 with its
venv module (Debian's python3-venv) and the tools that .ci/run checks for.
`make clean` removes the environment with the rest of build/.

`make` draws and extracts the core first and then runs every bench at the
typical corner in one parallel `signoff sim` call (`make CORNER=slow` for
another corner). `make layout` draws the core, `make extract` extracts it and
merges its fingers, and `make plot` draws doc/lna_core_layout.png. The layout
scripts run outside build/venv in the interpreter that PYTHON_EXE names, which
must have KLayout's Python module.
`make crossings` runs eleven benches once at the crossings named in the
crossings reference and writes that reference, doc/crossings.rst, outside CI.

More targets make views and records for integration, outside CI:

| Target | Output | Run |
|---|---|---|
| `make touchstone` | build/touchstone/lna_CORNER.s2p at the five corners | sp bench, three cores |
| `make mismatch-long` | doc/mismatch_long.rst and doc/lna_mismatch.png | 200 mismatch samples at slow, three cores |
| `make detector` | build/detector/spec/det_transfer/CORNER at typical, slow and fast | det_transfer bench, three cores |
| `make linearity` | doc/linearity.rst and doc/lna_linearity.png | model and linearity benches at the five corners, then the model's power sweep |
| `make datasheet` | doc/datasheet_results.rst and the curves | the last signoff run, the last `make detector`, and the branches bench on the schematic |

The Touchstone files hold the sp bench's sweep, 0.1 to 10 GHz in 50 ohm, with
the reference planes at the board's ports, so the pads, bond wires, DC blocks
and bias tee are inside them. measure/touchstone.py converts each sp.dat.
doc/plots.py draws doc/lna_curves.png and doc/lna_loop.png from the bench
folders of a signoff run (`--spec`, build/signoff/lna/spec by default) and
doc/lna_detector.png from those of `make detector` (`--detector`).

`signoff` is the project's sign-off tool and must be installed on the PATH.
Its last line is the verdict.
Only SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failing item is
on the list in signoff/pending, which .ci/run prints. signoff/lna.limits.toml is
an exact copy of the locked limits; `make lock` refreshes it where the shared
lock sits beside the project.

.ci/run checks that ngspice, OpenVAF, signoff, make, python3 and the IHP
SG13G2 PDK are present and that PYTHON_EXE has KLayout's module. It installs
Debian's python3-venv where python3 has no ensurepip, prints signoff/pending
and runs `make test`.

## Documents

- doc/datasheet.rst: the reference manual for an integrator, with doc/datasheet_results.rst written by `make datasheet`.
- doc/linearity.rst: gain compression, input P1dB and IIP3 of the extracted core and of the model side by side, written by `make linearity` (last run on the circuit before the even output-pair split; not run since).
- doc/attempts/: the recorded attempts behind each item left on signoff/pending.
- doc/design_review.rst: the review findings, their fixes and what covers them.
- doc/failures.rst: each design failure met so far, its cause and fix.
- doc/crossings.rst: the crossings reference, eleven benches at the crossings named in it, written by `make crossings`.
- doc/mismatch_long.rst: 200 mismatch samples at slow, written by `make mismatch-long`.
