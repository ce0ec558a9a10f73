Noise-figure target attempt 1: the spare current to the input device
====================================================================

Change: the PMOS source M9 from 40 to 46 units with its degeneration resistor
scaled to keep 0.1 V, so that about 0.6 mA of the current left under the power
row flows in M1. Power at typical rose from 18.9 to 19.6 mW.

Figure: greatest NF from 0.4 to 1.7 GHz at ss with bcs passives, 85 C and
1.08 V, noise bench on the core in drawn-finger form with the ESD diodes, from
4.47 to 4.43 dB with CD1 at 0.25 pF. CD1 had to grow to 0.29 pF to bring S11
at slow_cold below -10 dB, which took it back to 4.47 dB. The target is 4.3 dB.
The specification's 4.5 dB row holds at the five corners (4.35 dB at slow).

Run: the 4.43 dB figure from signoff sim on copies of the merged extraction and
the schematic with the change, outside the project; the 4.47 dB figure from
``make crossings`` on the circuit as built.

Kept: this is the circuit as built.
