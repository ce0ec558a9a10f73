Compression attempt 1: an even split of the output pair
=======================================================

Change: M12 mirrored from two tail fingers under two pair fingers at VREF, so
that it gives exactly half the replica tail and the output pair splits evenly
(M3 was read at 47 to 54 % of the output tail on the schematic at typical,
slow and fast; at slow_cold it carried 58.7 %, which no run of the time took).

Figure: gain of a 1.2 GHz tone at -27 dBm less its gain at -40 dBm, compression
bench on the schematic. slow_cold went from -1.58 to -1.13 dB, typical from
-0.62 to -0.46 dB, fast read -0.39 dB. On the extracted core the same circuit
reads -1.12 dB at slow_cold, -0.65 dB at slow and -0.59 dB at fast_hot.

Kept: this is the circuit as built. The row is still missed at slow, slow_cold
and fast_hot.
