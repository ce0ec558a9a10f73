Noise-figure margin attempt 2: a wider cascode
==============================================

Change: M2 widened from 100 to 150 um, on top of attempt 1, to lower its
saturation voltage at the same crossing.

Figure: 4.32 dB on the schematic with the noise bench at ss with bcs passives,
85 C and 1.08 V, still above 4.2 dB. M2's capacitance at node A raised the S21
flatness at fast_hot to 1.79 dB, past the 1.5 dB row.

Not kept.
