Design review
=============

The plan was reviewed before design by reading it against the specification and
working concrete cases through it. The table keeps each finding that held, its
severity, the fix taken and the test or run that now covers it. Findings R1 to
R9 came from the first review, C1 and C2 from a second one, and D1 to D3 were
found while the first cut was simulated.

.. list-table::
   :header-rows: 1
   :widths: 6 34 10 30 20

   * - Case
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - R1
     - Pairs in weak inversion load node A with 0.85 to 1.5 pF, the loop gain
       at 1.7 GHz falls near 1 and S11, flatness and mu fail.
     - breaks s11, s21_flatness, mu
     - Level shifter from A to G, cascode on the output device. Because the
       loop gain reached only about 1 at 1.7 GHz, a lead capacitor across RD1
       and a capacitor across RF were added to hold Zin near 50 ohm.
     - sp rows s11, s21_flatness, mu at every corner; loop prints
       ``loop_gain_1g7``
   * - R2
     - RF in rsil moves 35 % between typical and slow and NF reaches 4.6 to
       5.8 dB at slow.
     - breaks nf
     - RF is a wide rppd bar, M1 is 800 um, the PMOS sources are degenerated.
       NF at slow is still over the limit and stays pending.
     - noise row nf at every corner
   * - R3
     - A noise bench that counts the load, bias tee and dc blocks reads high.
     - breaks the noise bench
     - Source and load resistors and every board part are noiseless, and NF is
       taken as 1 + e^2/(4 k 290 K 50 ohm).
     - ``tests/test_measure_noise.py`` (a matched attenuator with a known
       noise figure); noise row nf
   * - R4
     - A fold excess below the replica's signal current cuts M11 off each
       cycle.
     - breaks det and function
     - M10 carries the replica half current plus about 1.5 mA at typical; the
       startup bench prints the current in M11 (``fold_ma``).
     - det rows and function at every corner; startup prints ``fold_ma``
   * - R5
     - A Miller capacitor from A to X is positive feedback.
     - breaks phase_margin
     - No Miller capacitor was needed; none is placed at X.
     - loop row phase_margin at every corner
   * - R6
     - The ground-wire zero follows RF while a Miller pole does not, so the
       margin spreads over corners.
     - eats phase_margin
     - RF in rppd; no Miller capacitor is used.
     - phase_margin at slow and fast
   * - R7
     - With R_O near 1 kohm the reverse path through M3's C_gd gives mu below
       1.
     - breaks mu
     - Cascode M3C, R_O of 555 ohm, and an output snubber for the ground-wire
       coupling above 5 GHz (D2).
     - sp row mu at every corner
   * - R8
     - Start-up waits on a 1 nF dc block charging through RD1.
     - breaks startup and function
     - 100 pF dc blocks; the supply current is sampled 4 us after the ramp,
       far beyond five times RD1 times the block (76 ns).
     - startup row at every corner
   * - R9
     - One 80 ns pole leaves each detector level short of its value.
     - breaks det_settling
     - Low-pass near 60 ns and a buffer of at most 1 kohm into the meter.
     - det rows at every corner
   * - C1
     - The loop bench cannot cut node G inside a drawn and extracted core.
     - loses extracted phase_margin
     - G is two core ports, GSH at the level shifter and GPR at the pair
       gates, joined in lna_top. The loop deck places its probe at the join.
     - loop bench
   * - C2
     - At fast and 85 C with 1.08 V the input branch may run out of headroom,
       and no locked corner covers it.
     - degrades gain and match
     - The bleed now comes from a weak-inversion source and VCAS no longer
       follows the supply; the case is kept as the project's own rows at the
       fast process with 85 C and 1.08 V.
     - rows ``s21_fast_hot`` and ``s11_fast_hot``
   * - D1
     - One VBP line cannot serve both a narrow, high-overdrive M9 and a bleed
       source with 0.15 V across it at 1.08 V and 85 C.
     - breaks s21 and function at slow
     - The bleed source has its own wide diode fed by one tail finger.
     - sp and function at slow
   * - D2
     - The four ground wires couple OUT to IN above 5 GHz, mu 0.59 at 10 GHz.
     - breaks mu
     - Series RC snubber from OUT to VDDO.
     - sp row mu at every corner
   * - D3
     - M4 draining straight into VDDO sees 1 V against M3's 0.4 V, so the
       output pair splits 2.4 to 3.6 mA.
     - moves S21 and headroom at -27 dBm
     - Cascode M4C matching M3C.
     - sp and det rows
