Noise-figure target attempt 2: more of the input branch through RA
==================================================================

Change: RA from 0.94 to 0.70 kohm on top of attempt 1, so that a resistor,
whose noise current is lower than a degenerated PMOS source's for the same
current and drop, carries more of M1's current.

Figure: 4.48 dB at ss with bcs passives, 85 C and 1.08 V, against 4.46 dB
without the change. S21 least fell there from 13.6 to 13.3 dB with the lower
resistance at node A, and the noise figure did not fall.

Run: signoff sim with the sp and noise benches at the five corners and that
crossing, on copies of the merged extraction and the core's schematic with the
change applied to both, outside the project.

Not kept.
