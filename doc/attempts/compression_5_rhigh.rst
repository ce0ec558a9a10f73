Compression attempt 5: a VREF that rises at cold
================================================

Change: the resistor under VREF's diode in lna_bias (2.27 kohm of rppd) made of
rhigh, 4 by 6.55 um for the same value at typical. The resistance of rhigh
rises as it cools, so VREF, G and the tails' drains stand 53 mV higher at
slow_cold, where the output tail sat 35 mV below its saturation voltage. At the
other four corners the wcs and bcs spread of rhigh offsets its temperature term
and VREF moves by 3 mV or less.

Figure: compression at slow_cold from -1.10 to -0.88 dB, with M3's tone current
at 0.78 of the half-tail and the gain at -40 dBm 1.4 dB lower there, where node
A stands 50 mV higher and nearer M9's edge of saturation. The other corners
move by less than 0.02 dB.

===============================  =======  ======  =========  ======  ========
Figure                           typical  slow    slow_cold  fast    fast_hot
===============================  =======  ======  =========  ======  ========
Compression (dB)                 -0.45    -0.66   -0.88      -0.42   -0.58
IIP3 (dBm)                       -15.20   -16.52  -17.82     -15.02  -16.06
Blocker desense (dB)             2.72             3.50
S21 least (dB)                   15.93    14.08   14.05      16.04   13.97
S21 flatness (dB)                0.62     0.93    0.77       0.74    1.27
S11 greatest (dB)                -21.54   -12.56  -11.44     -20.33  -16.31
NF greatest (dB)                 3.54     4.34    3.29       3.04    4.24
mu least                         1.159    1.154   1.128      1.107   1.191
Power (mW)                       19.59
Phase margin (deg)                                111.7
Detector slope (mV/dB)                    6.00
Flatness, ff, 85 C, 1.08 V (dB)                              1.40
S11, ff, 85 C, 1.08 V (dB)                                   -11.31
M3 tone / half-tail                               0.78
===============================  =======  ======  =========  ======  ========

Runs: the runs listed under the reference figures of the compression budget,
repeated with the change in lna_bias, on the extracted core unless marked
schematic. The noise figure at ss with bcs passives, 85 C and 1.08 V and the
mismatch row were not run.

Not kept. At ff with bcs passives, 85 C and 1.08 V the spread and the
temperature term of rhigh add, VREF falls by 77 mV, M2 leaves saturation, and
the flatness row at that crossing (s21_flatness_fast_hot) rises from 0.54 to
1.40 dB, past the 1.3 dB design margin and 0.1 dB short of its limit. IIP3 also
falls by 0.03 to 0.07 dB at slow, fast and fast_hot. Attempt 8 takes half of
this change.
