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
     - 14.21
     - 16.03
     - 15.3
     - 15.46
   * - s21_flatness
     - at most 1.5
     - 0.2849
     - 0.4366
     - 0.649
     - 0.7279
   * - s11
     - at most -8
     - -19.24
     - -18.74
     - -15.51
     - -12.87
   * - nf
     - at most 4.5
     - 4.329
     - 2.941
     - 2.905
     - 3.712
   * - phase_margin
     - at least 55
     - 139.3
     - 104.9
     - 89.48
     - 89.05
   * - mu
     - at least 1
     - 1.187
     - 1.049
     - 1.19
     - 1.191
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
     - 4.09
     - 7.488
     - 10.66
     - 9.68
   * - det_settling
     - at most 200
     - 102.1
     - 101.3
     - 143
     - 144.7
   * - function
     - at least 10
     - 14.44
     - 16.38
     - 15.81
     - 16.01
   * - compression
     - at least -0.5, at most 0.5
     - -0.534 (missed)
     - -0.7776 (missed)
     - -0.6156 (missed)
     - -0.378
   * - test_toggle
     - at least -0.1, at most 0.1
     - -0.002443
     - -0.002923
     - -0.003595
     - -0.002278
   * - test_toggle_det
     - at most 10
     - 1.596
     - 1.181
     - 1.231
     - 1.617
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
     - 14.21
     - 16.03
     - 15.3
     - 15.46
   * - det_test_floating
     - at most 10
     - 1.599
     - 1.182
     - 1.235
     - 1.622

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
     - 4.329 (missed)
     - 2.941
     - 2.905
     - 3.712
   * - s21_flatness
     - at most 1.2
     - 0.2849
     - 0.4366
     - 0.649
     - 0.7279
   * - s11
     - at most -9.5
     - -19.24
     - -18.74
     - -15.51
     - -12.87

Misses
------

- compression at ss_bcs_hot: -0.534
- compression at ss_bcs_cold: -0.7776
- compression at ff_wcs_cold: -0.6156
- nf margin at ss_bcs_hot: 4.329
