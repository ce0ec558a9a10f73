Crossings
=========

The crossings of the specification's ranges that no locked corner reaches are
run outside CI. Each bench runs once at every corner below, on the extracted
core with the bias, detector and decoupling blocks as schematics, and each
figure is held to its row.

.. list-table::
   :header-rows: 1

   * - Corner
     - Process
     - Supply
     - Temperature
     - Passives
   * - ss_bcs_hot
     - ss
     - 1.08 V
     - 85 C
     - bcs
   * - ss_bcs_cold
     - ss
     - 1.08 V
     - -40 C
     - bcs
   * - ff_wcs_cold
     - ff
     - 1.32 V
     - -40 C
     - wcs
   * - ss_high_hot
     - ss
     - 1.32 V
     - 85 C
     - wcs

The figures below come from ``signoff sim crossings/crossings.toml sp noise loop startup det function compression toggle bias_block det_block float_test --corner ss_bcs_hot,ss_bcs_cold,ff_wcs_cold,ss_high_hot --samples 0``, written by doc/crossings.py.

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - ss_bcs_hot
     - ss_bcs_cold
     - ff_wcs_cold
     - ss_high_hot
   * - s21
     - at least 10
     - 13.65
     - 15.64
     - 15.23
     - 15.94
   * - s21_flatness
     - at most 1.5
     - 0.4134
     - 0.7075
     - 0.5929
     - 0.5226
   * - s11
     - at most -8
     - -10.94
     - -12.31
     - -16.2
     - -18.15
   * - nf
     - at most 4.5
     - 4.471
     - 3.099
     - 3.241
     - 3.912
   * - phase_margin
     - at least 55
     - 149.9
     - 117.4
     - 100
     - 93.22
   * - mu
     - at least 1
     - 1.154
     - 1.088
     - 1.165
     - 1.174
   * - startup
     - at least 0.9, at most 1.1
     - 1
     - 1
     - 1
     - 1
   * - det_monotonic
     - at least 1
     - 1
     - 1
     - 1
     - 1
   * - det_slope
     - at least 2
     - 3.713
     - 7.193
     - 10.44
     - 10.55
   * - det_settling
     - at most 200
     - 102.9
     - 100.5
     - 141.3
     - 143.9
   * - function
     - at least 10
     - 14.01
     - 16.25
     - 15.75
     - 16.42
   * - compression
     - at least -0.5, at most 0.5
     - -0.5348 (missed)
     - -0.8248 (missed)
     - -0.6606 (missed)
     - -0.4017
   * - test_toggle
     - at least -0.1, at most 0.1
     - -0.0005874
     - -0.001492
     - -0.00274
     - -0.003466
   * - test_toggle_det
     - at most 10
     - 1.643
     - 1.222
     - 1.281
     - 1.675
   * - vg1_buffer_overshoot
     - at most 13
     - 0
     - 0.0971
     - 1.769
     - 1.131
   * - det_idle_current
     - at most 1
     - 0.002541
     - 3.598e-05
     - 0.001222
     - 0.002976
   * - s21_test_floating
     - at least 10
     - 13.65
     - 15.64
     - 15.23
     - 15.94
   * - det_test_floating
     - at most 10
     - 1.645
     - 1.224
     - 1.285
     - 1.68

Design margins
--------------

The schematic was held to these margins before the core was drawn, so that
extraction would not use up the limits. They are shown here on the extracted
core.

.. list-table::
   :header-rows: 1

   * - Row
     - Target
     - ss_bcs_hot
     - ss_bcs_cold
     - ff_wcs_cold
     - ss_high_hot
   * - nf
     - at most 4.2
     - 4.471 (missed)
     - 3.099
     - 3.241
     - 3.912
   * - s21_flatness
     - at most 1.2
     - 0.4134
     - 0.7075
     - 0.5929
     - 0.5226
   * - s11
     - at most -9.5
     - -10.94
     - -12.31
     - -16.2
     - -18.15

Misses
------

- compression at ss_bcs_hot: -0.5348
- compression at ss_bcs_cold: -0.8248
- compression at ff_wcs_cold: -0.6606
- nf margin at ss_bcs_hot: 4.471
