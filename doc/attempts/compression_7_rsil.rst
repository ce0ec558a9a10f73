Compression attempt 7: a core resistor that holds its current at cold
=====================================================================

Change: the bias core's resistor (xrdegen, 2 kohm of rppd) split into 1 kohm
of rppd and 1 kohm of rsil (1 by 140 um) in series. The rsil half falls in
resistance as it cools, so the core current at slow_cold rises from 32.7 to
36.8 uA and the output tail from 3.60 to 4.05 mA, with 50 uA kept at typical.
The same share takes the core current at slow from 51.7 to 45.3 uA and at
fast_hot from 52.9 to 46.3 uA, and raises it at fast from 47.0 to 55.7 uA.

Figure: compression improves at slow_cold (-0.94 dB) and fast and worsens at
slow (-0.74 dB) and fast_hot (-0.68 dB).

===============================  =======  ======  =========  ======  ========
Figure                           typical  slow    slow_cold  fast    fast_hot
===============================  =======  ======  =========  ======  ========
Compression (dB)                 -0.46    -0.74   -0.94      -0.27   -0.68
IIP3 (dBm)                       -15.31   -17.04  -18.28     -13.49  -16.69
Blocker desense (dB)             2.74             3.84
S21 least (dB)                   15.98    14.10   15.61      16.30   13.82
S21 flatness (dB)                0.62     1.21    0.66       0.91    1.45
S11 greatest (dB)                -21.80   -10.83  -12.98     -14.77  -13.39
NF greatest (dB)                 3.54     4.37    3.09       2.88    4.36
mu least                         1.159    1.142   1.106      0.424   1.182
Power (mW)                       19.56
Phase margin (deg)                                104.2
Detector slope (mV/dB)                    6.14
Flatness, ff, 85 C, 1.08 V (dB)                              0.60
S11, ff, 85 C, 1.08 V (dB)                                   -14.29
NF, ss, bcs, 85 C, 1.08 V (dB)            4.43
M3 tone / half-tail                               0.87
===============================  =======  ======  =========  ======  ========

Runs: the runs listed under the reference figures of the compression budget,
repeated with the change in lna_bias, on the extracted core unless marked
schematic.

Not kept. mu at fast falls to 0.424 with the higher current there, so the mu
row is lost, and the flatness at fast_hot rises to 1.45 dB, past the 1.3 dB
design margin. IIP3 falls by 0.55 dB at slow and 0.66 dB at fast_hot. With the
power row holding the current at typical, every share of rsil that raises the
core current at cold lowers it at the hot corners, which miss the row too, and
raises it at fast.
