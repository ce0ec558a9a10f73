Compression budget
==================

The output pair holds its gain at -27 dBm while both of its devices conduct
over the whole cycle, so the 1.2 GHz tone current in M3 at -27 dBm must stay at
or below 0.8 of the output half-tail at every corner. The tone current is
fitted over the last 40 ns of a 250 ns run from the operating point, the span of
the compression bench, and is read on the core's schematic because signoff
renumbers the devices of the extracted core. The tone current that the chip
drives into OUT is given beside it, and the half-tail is half of M7's DC
current.

=========  ============  =============  ==============  =====  ================
Corner     M3 tone (mA)  Into OUT (mA)  Half-tail (mA)  Ratio  Compression (dB)
=========  ============  =============  ==============  =====  ================
typical    1.94          1.77           2.90            0.67   -0.46
slow       1.54          1.41           2.83            0.54   -0.66
slow_cold  1.72          1.56           1.80            0.95   -1.10
fast       1.98          1.79           2.85            0.69   -0.42
fast_hot   1.55          1.42           3.07            0.51   -0.57
=========  ============  =============  ==============  =====  ================

The table is taken on the circuit as built. With half of VREF's resistor in
rhigh (compression attempt 8, not kept) the ratio at slow_cold falls to 0.86
(1.60 mA against 1.87 mA) with a compression of -0.93 dB, and the other corners
read within 0.02 of the table.

- M3 tone and into OUT:
  ``signoff sim signoff/lna.toml tone_current --corner typical,slow,slow_cold,fast,fast_hot --schematic -j 3``
- half-tail: ``signoff sim signoff/lna.toml branches --corner typical,slow,slow_cold,fast,fast_hot --schematic``
- compression, on the extracted core:
  ``signoff sim signoff/lna.toml compression --corner typical,slow,slow_cold,fast,fast_hot -j 3``

Only slow_cold is over the budget, where the constant-gm core falls to 33 uA
and the output tail to 3.6 mA. At slow and fast_hot the pair uses about half of
its half-tail and the row is still missed, so the compression there arises
ahead of the pair. A copy of the compression deck that also records IN, G and
node A, run on the schematic outside the project, shows the gain from IN to G
compressing by 0.47 dB at slow and 0.46 dB at fast_hot, with node A swinging
130 to 135 mV at -27 dBm between M9 and M2 at 1.08 V.

Reference figures
-----------------

Compression attempts 5 to 8 compare their figures with these, taken on the
circuit as built and on the extracted core unless the run is marked
schematic.

===============================  =======  =============  =========  ======  ========
Figure                           typical  slow           slow_cold  fast    fast_hot
===============================  =======  =============  =========  ======  ========
Compression (dB)                 -0.46    -0.66          -1.10      -0.42   -0.57
IIP3 (dBm)                       -15.31   -16.49         -18.95     -14.95  -16.03
Blocker desense (dB)             2.74                    4.03
S21 least (dB)                   15.98    14.04          15.22      16.03   13.97
S21 flatness (dB)                0.62     0.93           1.03       0.74    1.26
S11 greatest (dB)                -21.78   -12.57         -10.21     -20.17  -16.41
NF greatest (dB)                 3.54     4.34           3.20       3.04    4.24
mu least                         1.159    1.155          1.092      1.095   1.191
Power (mW)                       19.56
Phase margin (deg)                                       108.4
Detector slope (mV/dB)                    5.94
Flatness, ff, 85 C, 1.08 V (dB)                                     0.54
S11, ff, 85 C, 1.08 V (dB)                                          -14.72
NF, ss, bcs, 85 C, 1.08 V (dB)            4.47
M3 tone / half-tail                                      0.95
S21 mismatch, 40 samples (dB)             -0.42 to 0.31
===============================  =======  =============  =========  ======  ========

The rows come from these runs:

- compression: the compression bench at the five corners, as above
- IIP3: ``signoff sim signoff/lna.toml two_tone --corner typical,slow,slow_cold,fast,fast_hot -j 3``,
  taken with measure.tone.iip3_dbm from 100 to 200 ns of two_tone.dat
- blocker desense: the gain of a -60 dBm tone at 1.2 GHz alone less its gain
  under a -20 dBm blocker at 2.42 GHz, from a copy of the two-tone deck with
  those tones outside the project, at typical and slow_cold, each gain fitted
  with measure.tone.tone_amplitude from 100 to 200 ns, two whole periods of
  the 20 MHz that separates the tone from the product of blocker and tone
- S21, flatness, S11, NF and mu:
  ``signoff sim signoff/lna.toml sp noise --corner typical,slow,slow_cold,fast,fast_hot -j 3``,
  whose sp runs also give the two rows at ff, 85 C and 1.08 V
- power: ``signoff sim signoff/lna.toml startup --corner typical,slow_cold``,
  which also gives idd_ratio (1 at both corners)
- phase margin: ``signoff sim signoff/lna.toml loop --corner slow_cold``
- detector slope: ``signoff sim signoff/lna.toml det --corner slow``
- NF at ss with bcs passives, 85 C and 1.08 V:
  ``signoff sim crossings/crossings.toml noise --corner ss_bcs_hot``
- M3 tone over half-tail: the tone_current and branches benches at slow_cold,
  as above
- S21 mismatch: ``signoff sim signoff/lna.toml mismatch --corner slow --samples 40 -j 2``
