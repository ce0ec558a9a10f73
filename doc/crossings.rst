Crossings
=========

The crossings of the specification's ranges that no locked corner reaches are
run outside CI. Each bench runs once at every corner below, on the schematic
with estimated wire loads, and each figure is held to its row.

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
     - 14.28
     - 16.06
     - 15.85
     - 16.11
   * - s21_flatness
     - at most 1.5
     - 0.5948
     - 1.039
     - 0.7084
     - 0.6453
   * - s11
     - at most -8
     - -15.68
     - -18.48
     - -20.2
     - -15.77
   * - nf
     - at most 4.5
     - 4.385
     - 2.977
     - 2.936
     - 3.738
   * - phase_margin
     - at least 55
     - 147.5
     - 112.8
     - 93.92
     - 93.07
   * - mu
     - at least 1
     - 1.206
     - 1.147
     - 1.186
     - 1.186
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
     - 4.414
     - 8.208
     - 12.33
     - 11.2
   * - det_settling
     - at most 200
     - 102.1
     - 101.2
     - 142.3
     - 144.6
   * - function
     - at least 10
     - 14.77
     - 16.83
     - 16.5
     - 16.7
   * - compression
     - at least -0.5, at most 0.5
     - -0.5265 (missed)
     - -0.8087 (missed)
     - -0.6518 (missed)
     - -0.4061
   * - test_toggle
     - at least -0.1, at most 0.1
     - 0.00302
     - -0.003701
     - -0.004108
     - -0.001476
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
     - 14.28
     - 16.06
     - 15.85
     - 16.11
   * - det_test_floating
     - at most 10
     - 1.599
     - 1.182
     - 1.235
     - 1.622

Design margins
--------------

Before the core is drawn the schematic keeps these margins, which extraction
is expected to use up in part.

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
     - 4.385 (missed)
     - 2.977
     - 2.936
     - 3.738
   * - s21_flatness
     - at most 1.2
     - 0.5948
     - 1.039
     - 0.7084
     - 0.6453
   * - s11
     - at most -9.5
     - -15.68
     - -18.48
     - -20.2
     - -15.77

Misses
------

- compression at ss_bcs_hot: -0.5265
- compression at ss_bcs_cold: -0.8087
- compression at ff_wcs_cold: -0.6518
- nf margin at ss_bcs_hot: 4.385
