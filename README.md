# wavecatch-lna

wavecatch-lna is a wideband low-noise amplifier, 0.4 to 1.7 GHz, delivered as
hard IP in IHP SG13G2 with sg13_lv MOS at 1.2 V and no inductor on chip. It is a
dual-loop power-to-current amplifier with indirect feedback: the output pair
drives the 50 ohm load as a current, and a replica pair scaled to it returns a
copy of that current through a series network (the fold into RF) and a shunt
network (RD1 and RD2), which together set the input impedance and the gain. A
constant-gm bias with start-up feeds both pairs, and a square-law power
detector behind the TEST pin serves production test.

```
 board                         chip (lna_top)
 50R - 100 pF - wire+pad - IN -+- M1/M2 cascoded CS -A-[R_LS||C_LS]- G -+- M3/M4 output pair, M3C/M4C - OUT - pad+wire - 100 pF - 50R
                               |      |                                 |                                   |    bias tee
                               |      S - RF||C_RF - VSS                +- M5/M6 replica pair (1/k)          R_O, snubber to VDDO
                               |      ^                                       | D5            | X
                               |      +------ fold M10, M11 ------------------+               |
                               +----------------- RD1||C_D1 ------------------------------------+- RD2 to VG1
 lna_bias: constant-gm core, start-up, VBN VBP VCAS VREF VG1      lna_det: TEST buffer, square-law detector on OUT, DET follower
```

## Blocks

| Block | File | Ports |
|---|---|---|
| lna_core | circuits/lna_core.spice | IN OUT VDD VDDO VSS VBN VBP VCAS VREF VG1 GSH GPR |
| lna_bias | circuits/lna_bias.spice | VDD VSS VBN VBP VCAS VREF VG1 |
| lna_det | circuits/lna_det.spice | RF TEST DET VDD VSS VBN |
| lna_decap | circuits/lna_decap.spice | VDD VSS |
| lna_top | circuits/lna_top.spice | IN OUT TEST DET VDD VDDO VSS |

Node G of the core is brought out as two ports, GSH on the level-shifter side
and GPR on the pair gates, and lna_top joins them. The loop bench opens that
join for its probe, which works the same on a drawn and extracted core.

The pads, bond wires, dc blocks, bias tee and meter are bench models in
benches/package.spice and benches/board.spice.

## Results

RESULTS_TABLE

## Use

Two commands do the whole set-up and check:

    make          # runs every bench once at the typical corner
    make test     # unit tests of measure/, then signoff run on every configuration in signoff/

`signoff` is the project's sign-off tool and must be installed (it is on the
project's machines as /usr/local/bin/signoff). Its last line is the verdict.
Only SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failing item is
on the list in signoff/pending, which .ci/run prints. signoff/lna.limits.toml is
an exact copy of the locked limits; `make lock` refreshes it where the shared
lock sits beside the project.

The measurement code in measure/ is Python with numpy, scipy and scikit-rf.
.ci/run installs those packages with pytest and matplotlib, checks that
ngspice, signoff and the IHP SG13G2 PDK are present, and runs `make test`.

## Documents

- doc/design_review.rst: the review findings, their fixes and what covers them.
- doc/failures.rst: each design failure met so far, its cause and fix.
