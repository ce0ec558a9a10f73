Compression attempt 4: a higher RF
==================================

Change: RF raised to 5.4 ohm with RD1 as six units, on top of attempt 1, so
that the output pair carries less current for the same input.

Figure: -0.91 dB at slow_cold, compression bench on the schematic, at the cost
of about 0.5 dB of NF and 1.9 dB of S21 flatness, which breaks the nf and
s21_flatness rows.

Not kept. The tail at slow_cold is 3.5 mA against 5.7 mA at typical, and only
more tail current in both pairs lowers the compression. The power row at
typical leaves 1.1 mW, which buys about a tenth more.
