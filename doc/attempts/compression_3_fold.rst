Compression attempt 3: a wider fold source
==========================================

Change: the fold source M10 widened from 32 to 44 units, on top of attempt 1,
in case M11 was cutting off at the peak of the replica current.

Figure: -1.11 dB at slow_cold, compression bench on the schematic. M11 was not
cutting off, so the fold was not the limit.

Not kept.
