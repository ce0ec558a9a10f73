Crossings
=========

The crossings named below are run outside CI. Other crossings of the
specification's ranges, such as tt MOS with wcs or bcs passives, are not run.
Each bench of the command below runs once at every crossing named, on the
extracted core with the bias, detector and decoupling blocks as schematics,
and each figure is held to its row.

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
   * - ff_wcs_hot
     - ff
     - 1.32 V
     - 85 C
     - wcs
   * - ss_high_hot
     - ss
     - 1.32 V
     - 85 C
     - wcs

The figures below come from ``signoff sim crossings/crossings.toml sp noise loop startup det function compression toggle bias_block det_block float_test --corner ss_bcs_hot,ss_bcs_cold,ff_wcs_cold,ff_wcs_hot,ss_high_hot --samples 0``, written by doc/crossings.py.

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - ss_bcs_hot
     - ss_bcs_cold
     - ff_wcs_cold
     - ff_wcs_hot
     - ss_high_hot
   * - s21
     - at least 10
     - 13.7
     - 15.27
     - 14.04
     - 13.24
     - 15.42
   * - s21_flatness
     - at most 1.5
     - 0.4696
     - 0.8532
     - 0.5356
     - 1.168
     - 0.6016
   * - s11
     - at most -8
     - -10.48
     - -11.16
     - -11.69
     - -13.99
     - -21.71
   * - nf
     - at most 4.5
     - 4.413
     - 3.064
     - 3.401
     - 4.101
     - 3.873
   * - phase_margin
     - at least 55
     - 151.5
     - 126.5
     - 121.1
     - 122
     - 100.4
   * - mu
     - at least 1
     - 1.231
     - 1.213
     - 1.186
     - 1.189
     - 1.174
   * - startup
     - at least 0.9, at most 1.1
     - 1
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
     - 1
   * - det_slope
     - at least 2
     - 3.8
     - 6.885
     - 7.836
     - 5.923
     - 9.543
   * - det_settling
     - at most 200
     - 101.2
     - 100.5
     - 141.3
     - 143
     - 144.5
   * - function
     - at least 10
     - 14.11
     - 16
     - 14.51
     - 14.03
     - 15.97
   * - compression
     - at least -0.5, at most 0.5
     - -0.4788
     - -0.6779 (missed)
     - -0.7087 (missed)
     - -0.3703
     - -0.3625
   * - test_toggle
     - at least -0.1, at most 0.1
     - -0.004218
     - -0.005454
     - -0.003802
     - 0.0008303
     - -0.002807
   * - test_toggle_det
     - at most 10
     - 1.631
     - 1.22
     - 1.312
     - 1.833
     - 1.681
   * - vg1_buffer_overshoot
     - at most 13
     - 0
     - 0
     - 0
     - 0
     - 0
   * - vg1_buffer_current
     - at least 30
     - 173.4
     - 181.6
     - 136.3
     - 129.2
     - 149
   * - det_idle_current
     - at most 1
     - 0.002556
     - 5.11e-05
     - 0.00124
     - 0.08195
     - 0.002995
   * - s21_test_floating
     - at least 10
     - 13.7
     - 15.28
     - 14.06
     - 13.24
     - 15.42
   * - det_test_floating
     - at most 10
     - 1.633
     - 1.222
     - 1.315
     - 1.841
     - 1.686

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
     - ff_wcs_hot
     - ss_high_hot
   * - nf
     - at most 4.2
     - 4.413 (missed)
     - 3.064
     - 3.401
     - 4.101
     - 3.873
   * - s21_flatness
     - at most 1.2
     - 0.4696
     - 0.8532
     - 0.5356
     - 1.168
     - 0.6016
   * - s11
     - at most -9.5
     - -10.48
     - -11.16
     - -11.69
     - -13.99
     - -21.71

Misses
------

- compression at ss_bcs_cold: -0.6779
- compression at ff_wcs_cold: -0.7087
- nf margin at ss_bcs_hot: 4.413
