Compression attempt 2: a wider output tail
==========================================

Change: the output tail M7 alone widened from 120 to 160 fingers, on top of
attempt 1.

Figure: -1.18 dB at slow_cold, compression bench on the schematic. The larger
pair raised S21 by 2.2 dB, so the output current it must swing at -27 dBm rose
with it and the compression did not improve.

Not kept.
