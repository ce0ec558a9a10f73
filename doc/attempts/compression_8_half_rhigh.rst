Compression attempt 8: half of VREF's resistor in rhigh
=======================================================

Change: the resistor under VREF's diode in lna_bias (2.27 kohm of rppd) split
into 1.15 kohm of rppd (2 by 8.7 um) and 1.15 kohm of rhigh (4 by 3.22 um) in
series, half of attempt 5. VREF and the tails' drains stand 28 mV higher at
slow_cold, 3 mV higher at typical, 2 mV at fast and less than 1 mV at slow and
fast_hot. At ff with bcs passives, 85 C and 1.08 V they stand 35 mV lower.

Figure: compression at slow_cold from -1.10 to -0.93 dB, with M3's tone current
at 0.86 of the half-tail, and 0.01 dB better at typical and fast. At slow and
fast_hot it moves by less than 0.001 dB. IIP3 and the blocker figures improve at
every corner where they were taken.

===============================  =======  =============  =========  ======  ========
Figure                           typical  slow           slow_cold  fast    fast_hot
===============================  =======  =============  =========  ======  ========
Compression (dB)                 -0.45    -0.66          -0.93      -0.40   -0.57
IIP3 (dBm)                       -15.19   -16.48         -18.13     -14.84  -16.03
Blocker desense (dB)             2.71                    3.70
S21 least (dB)                   15.93    14.02          14.58      16.01   13.97
S21 flatness (dB)                0.62     0.92           0.85       0.74    1.26
S11 greatest (dB)                -21.51   -12.57         -11.02     -19.93  -16.43
NF greatest (dB)                 3.54     4.35           3.25       3.04    4.24
mu least                         1.159    1.155          1.114      1.076   1.191
Power (mW)                       19.59
Phase margin (deg)                                       109.0
Detector slope (mV/dB)                    5.92
Flatness, ff, 85 C, 1.08 V (dB)                                     0.79
S11, ff, 85 C, 1.08 V (dB)                                          -13.55
NF, ss, bcs, 85 C, 1.08 V (dB)            4.34
M3 tone / half-tail                                      0.86
S21 mismatch, 40 samples (dB)             -0.49 to 0.34
===============================  =======  =============  =========  ======  ========

Runs: the runs listed under the reference figures of the compression budget,
repeated with the change in lna_bias, on the extracted core unless marked
schematic. The mismatch row was run as well, because rhigh adds its own mismatch
to VREF. idd_ratio reads 1 at typical and slow_cold, and the start-up fault
patch still applies. The function, toggle, bias_block, det_block and model
benches and the other corners of the det and startup benches were not run.

Not kept. Every row that was run holds at the five corners, with flatness at
most 1.26 dB, S11 at most -11.0 dB, mu at least 1.076, S21 at least 13.97 dB,
NF at most 4.35 dB and 19.59 mW at typical, and the flatness at ff with bcs
passives, 85 C and 1.08 V rises from 0.54 to 0.79 dB. The compression row is
still missed at slow, slow_cold and fast_hot, and the iip3_transistors and
blocker_desense rows at every corner where they were taken. rhigh is not among
the passives that the specification names (rsil, rppd and cap_cmim), its noise
was not checked on a one-resistor .noise deck, and the change closes no row, so
the circuit keeps its rppd resistor under VREF's diode.
