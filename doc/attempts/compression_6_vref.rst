Compression attempt 6: a higher VREF at every corner
====================================================

Change: the resistor under VREF's diode in lna_bias from 2.27 to 2.57 kohm of
rppd (17.4 to 19.7 um long). VREF and the tails' drains rise by about 30 mV (20
mV at slow_cold, where the core current is lowest), and the gain at -40 dBm
falls by 0.2 to 1.0 dB, most at slow, where M9 leaves saturation.

Figure: compression improves at all five corners, by 0.14 dB at slow_cold and
0.12 dB at fast, and IIP3 and the blocker figures improve with it.

===============================  =======  ======  =========  ======  ========
Figure                           typical  slow    slow_cold  fast    fast_hot
===============================  =======  ======  =========  ======  ========
Compression (dB)                 -0.38    -0.62   -0.96      -0.30   -0.52
IIP3 (dBm)                       -14.41   -16.04  -18.31     -13.72  -15.52
Blocker desense (dB)             2.53             3.78
S21 least (dB)                   15.55    13.12   14.75      15.78   13.89
S21 flatness (dB)                0.60     0.83    0.89       0.78    1.05
S11 greatest (dB)                -20.09   -12.50  -10.84     -17.75  -17.49
NF greatest (dB)                 3.57     4.45    3.23       3.03    4.26
mu least                         1.164    1.168   1.109      0.852   1.192
Power (mW)                       19.75
Phase margin (deg)                                108.7
Detector slope (mV/dB)                    4.76
Flatness, ff, 85 C, 1.08 V (dB)                              0.42
S11, ff, 85 C, 1.08 V (dB)                                   -14.60
NF, ss, bcs, 85 C, 1.08 V (dB)            4.66
M3 tone / half-tail                               0.88
===============================  =======  ======  =========  ======  ========

Runs: the runs listed under the reference figures of the compression budget,
repeated with the change in lna_bias, on the extracted core unless marked
schematic.

Not kept. mu at fast falls from 1.095 to 0.852 at 6.2 GHz, so the mu row is
lost there. NF at slow rises to 4.45 dB, 0.05 dB inside its margin, and at ss
with bcs passives, 85 C and 1.08 V to 4.66 dB, past the specification's 4.5 dB.
