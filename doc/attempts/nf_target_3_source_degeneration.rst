Noise-figure target attempt 3: more degeneration on M9
======================================================

Change: M9's degeneration resistor from 22 to 28 ohm with M9 at 56 units, on top
of attempt 1, which lowers M9's noise current for the same drain current. M9
is 22 % of the amplifier's own noise power at that crossing (16.5 % its channel,
4.9 % its degeneration resistor).

Figure: 4.44 dB at ss with bcs passives, 85 C and 1.08 V, against 4.46 dB
without the change, with about 1 mA more at typical, past the power row. M1's
own channel and gate noise (25 %) and the shunt network RD1 and RD2 (11 %) are
left, and neither moves without moving the input match.

Run: signoff sim with the sp and noise benches at the five corners and that
crossing, on copies of the merged extraction and the core's schematic with the
change applied to both, outside the project.

Not kept.
