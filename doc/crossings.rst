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
     - 13.75
     - 15.8
     - 14.82
     - 15.96
   * - s21_flatness
     - at most 1.5
     - 0.393
     - 0.7311
     - 0.7396
     - 0.5139
   * - s11
     - at most -8
     - -10.23
     - -11.03
     - -12.75
     - -19.46
   * - nf
     - at most 4.5
     - 4.49
     - 3.115
     - 3.319
     - 3.927
   * - phase_margin
     - at least 55
     - 149.3
     - 115.8
     - 104.2
     - 93.21
   * - mu
     - at least 1
     - 1.235
     - 1.213
     - 1.183
     - 1.172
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
     - 3.744
     - 7.411
     - 9.489
     - 10.43
   * - det_settling
     - at most 200
     - 101.2
     - 100.5
     - 141.4
     - 144.6
   * - function
     - at least 10
     - 14.08
     - 16.44
     - 15.45
     - 16.42
   * - compression
     - at least -0.5, at most 0.5
     - -0.5681 (missed)
     - -0.8852 (missed)
     - -0.892 (missed)
     - -0.474
   * - test_toggle
     - at least -0.1, at most 0.1
     - -0.001573
     - -0.008111
     - -0.004243
     - -0.00246
   * - test_toggle_det
     - at most 10
     - 1.636
     - 1.217
     - 1.282
     - 1.675
   * - vg1_buffer_overshoot
     - at most 13
     - 0
     - 0
     - 0
     - 0.001303
   * - vg1_buffer_current
     - at least 30
     - 173.7
     - 181.4
     - 134.5
     - 148.7
   * - det_idle_current
     - at most 1
     - 0.002556
     - 5.11e-05
     - 0.00124
     - 0.002995
   * - s21_test_floating
     - at least 10
     - 13.75
     - 15.81
     - 14.84
     - 15.97
   * - det_test_floating
     - at most 10
     - 1.638
     - 1.218
     - 1.286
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
     - 4.49 (missed)
     - 3.115
     - 3.319
     - 3.927
   * - s21_flatness
     - at most 1.2
     - 0.393
     - 0.7311
     - 0.7396
     - 0.5139
   * - s11
     - at most -9.5
     - -10.23
     - -11.03
     - -12.75
     - -19.46

Misses
------

- compression at ss_bcs_hot: -0.5681
- compression at ss_bcs_cold: -0.8852
- compression at ff_wcs_cold: -0.892
- nf margin at ss_bcs_hot: 4.49
