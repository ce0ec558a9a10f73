Noise-figure margin attempt 1: headroom at slow, hot and low supply
===================================================================

Change: VREF's drop from 0.27 to 0.23 V, the bleed source and its diode twice
as wide, R_LS at 2.07 kohm, so that M9 and M13 regain their saturation at ss
with bcs passives, 85 C and 1.08 V.

Figure: greatest NF from 0.4 to 1.7 GHz at that crossing, noise bench, from
4.76 to 4.39 dB on the schematic, and 4.33 dB on the extracted core, against
the 4.2 dB margin held before drawing. The specification's 4.5 dB row holds.

Kept: this is the circuit as built.
