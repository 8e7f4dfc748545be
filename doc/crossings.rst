Crossings
=========

The short benches run once at the crossings of the specification's ranges, outside CI. The figures below were written by ``make crossings`` on the tree of commit e7dd47d, with ``signoff sim`` at each crossing and no mismatch. Each row verdict is the one that signoff printed for that bench.

.. list-table::
   :header-rows: 1

   * - Crossing
     - Process
     - Supply
     - Temperature
     - Resistors and capacitors
   * - ss_cold_high
     - ss
     - 1.32 V
     - -40 C
     - wcs
   * - ff_hot_low
     - ff
     - 1.08 V
     - 85 C
     - bcs
   * - ss_hot_bcs
     - ss
     - 1.08 V
     - 85 C
     - bcs
   * - ff_cold_wcs
     - ff
     - 1.32 V
     - -40 C
     - wcs

ss_cold_high
------------

Slow and cold at the high supply.

``openloop``: out_50mv 0.19824, n1_50mv 0.64712, pair_margin_50mv 0.16134, fold_margin_50mv 0.16354, fold_top_margin_50mv 0.31288, load_margin_50mv 0.91176, out_125mv 0.49794, n1_125mv 0.6244, pair_margin_125mv 0.22705, fold_margin_125mv 0.14153, fold_top_margin_125mv 0.3356, load_margin_125mv 0.61206, out_200mv 0.7977, n1_200mv 0.60587, pair_margin_200mv 0.2926, fold_margin_200mv 0.12359, fold_top_margin_200mv 0.35413, load_margin_200mv 0.31229, gain_db_50mv 68.85, ugf_mhz_50mv 93.97, gain_db_125mv 72.62, ugf_mhz_125mv 95.51, gain_db_200mv 73.48, ugf_mhz_200mv 96.07, dc_gain_db 68.85, ugf_mhz 93.97, fold_margin 0.1236, fold_top_margin 0.3129.

- row dc_gain, met on the schematic: 68.85 dB (at least 60) at ss_cold_high
- row ugf, met on the schematic: 93.97 MHz (at least 50) at ss_cold_high
- row pair_margin, met on the schematic: 0.161338 V (at least 0.05) at ss_cold_high
- row fold_margin, met on the schematic: 0.1236 V (at least 0.05) at ss_cold_high
- row fold_top_margin, met on the schematic: 0.3129 V (at least 0.05) at ss_cold_high
- row load_margin, met on the schematic: 0.312295 V (at least 0.05) at ss_cold_high

``loop``: phase_margin_deg_50mv 81.03, crossover_mhz_50mv 29.79, phase_margin_deg_125mv 80.57, crossover_mhz_125mv 30.41, phase_margin_deg_200mv 80.11, crossover_mhz_200mv 30.6, phase_margin_deg 80.11.

- row phase_margin, met on the schematic: 80.11 deg (at least 60) at ss_cold_high

``step``: settle_ns_0 49.49, settle_ns_1 49.5, settle_ns 49.5.

- row settling, met on the schematic: 49.5 ns (at most 150) at ss_cold_high

``pretrim``: offset_zero_positive 0.51391, offset_zero_negative -0.021726, offset_full_positive 17.177, offset_full_negative -16.626, threshold 0.58643, detector_threshold 0.58643, offset_mv 0.2461, range_pos_mv 16.93, range_neg_mv -16.87, offset_per_range 0.01459.

``idd``: supply -0.00081418, idd_ma 0.81418.

- row supply_current, met on the schematic: 0.814184 mA (at most 1.5) at ss_cold_high

``function``: code 0, offset_mv -0.02173, out_125mv 0.50009, out_50mv 0.20039, out_200mv 0.79984, error_mv 0.3949.

- row function_typ, met on the schematic: 0.3949 mV (at most 6) at ss_cold_high
- row function, met on the schematic: 0.3949 mV (at most 6) at ss_cold_high

ff_hot_low
----------

Fast and hot at the low supply, kept as the corner ff_hot.

``openloop``: out_50mv 0.2001, n1_50mv 0.46357, pair_margin_50mv 0.14134, fold_margin_50mv 0.11498, fold_top_margin_50mv 0.25643, load_margin_50mv 0.6699, out_125mv 0.4994, n1_125mv 0.43063, pair_margin_125mv 0.20669, fold_margin_125mv 0.083246, fold_top_margin_125mv 0.28936, load_margin_125mv 0.3706, out_200mv 0.79882, n1_200mv 0.40307, pair_margin_200mv 0.27179, fold_margin_200mv 0.056724, fold_top_margin_200mv 0.31693, load_margin_200mv 0.071183, gain_db_50mv 62.38, ugf_mhz_50mv 79.7, gain_db_125mv 66.01, ugf_mhz_125mv 81.73, gain_db_200mv 65.92, ugf_mhz_200mv 81.78, dc_gain_db 62.38, ugf_mhz 79.7, fold_margin 0.05672, fold_top_margin 0.2564.

- row dc_gain, met on the schematic: 62.38 dB (at least 60) at ff_hot_low
- row ugf, met on the schematic: 79.7 MHz (at least 50) at ff_hot_low
- row pair_margin, met on the schematic: 0.141344 V (at least 0.05) at ff_hot_low
- row fold_margin, met on the schematic: 0.05672 V (at least 0.05) at ff_hot_low
- row fold_top_margin, met on the schematic: 0.2564 V (at least 0.05) at ff_hot_low
- row load_margin, met on the schematic: 0.0711827 V (at least 0.05) at ff_hot_low

``loop``: phase_margin_deg_50mv 73.96, crossover_mhz_50mv 24.15, phase_margin_deg_125mv 73.17, crossover_mhz_125mv 24.81, phase_margin_deg_200mv 72.48, crossover_mhz_200mv 24.83, phase_margin_deg 72.48.

- row phase_margin, met on the schematic: 72.48 deg (at least 60) at ff_hot_low

``step``: settle_ns_0 30.1, settle_ns_1 29.3, settle_ns 30.1.

- row settling, met on the schematic: 30.1 ns (at most 150) at ff_hot_low

``pretrim``: offset_zero_positive 0.14913, offset_zero_negative -0.55792, offset_full_positive 23.359, offset_full_negative -23.709, threshold 0.42313, detector_threshold 0.42313, offset_mv -0.2044, range_pos_mv 23.56, range_neg_mv -23.5, offset_per_range -0.008696.

``idd``: supply -0.00075689, idd_ma 0.75689.

- row supply_current, met on the schematic: 0.75689 mA (at most 1.5) at ff_hot_low

``function``: code 0, offset_mv 0.1491, out_125mv 0.4994, out_50mv 0.2001, out_200mv 0.79882, error_mv 1.183.

- row function_typ, met on the schematic: 1.183 mV (at most 6) at ff_hot_low
- row function, met on the schematic: 1.183 mV (at most 6) at ff_hot_low

ss_hot_bcs
----------

Slow transistors, low resistors and capacitors.

``openloop``: out_50mv 0.19911, n1_50mv 0.5747, pair_margin_50mv 0.15237, fold_margin_50mv 0.15607, fold_top_margin_50mv 0.1453, load_margin_50mv 0.67089, out_125mv 0.49849, n1_125mv 0.54341, pair_margin_125mv 0.21743, fold_margin_125mv 0.12597, fold_top_margin_125mv 0.17659, load_margin_125mv 0.37151, out_200mv 0.79796, n1_200mv 0.51671, pair_margin_200mv 0.28224, fold_margin_200mv 0.10033, fold_top_margin_200mv 0.20329, load_margin_200mv 0.072037, gain_db_50mv 63.19, ugf_mhz_50mv 77.16, gain_db_125mv 66.76, ugf_mhz_125mv 78.88, gain_db_200mv 66.67, ugf_mhz_200mv 78.87, dc_gain_db 63.19, ugf_mhz 77.16, fold_margin 0.1003, fold_top_margin 0.1453.

- row dc_gain, met on the schematic: 63.19 dB (at least 60) at ss_hot_bcs
- row ugf, met on the schematic: 77.16 MHz (at least 50) at ss_hot_bcs
- row pair_margin, met on the schematic: 0.152372 V (at least 0.05) at ss_hot_bcs
- row fold_margin, met on the schematic: 0.1003 V (at least 0.05) at ss_hot_bcs
- row fold_top_margin, met on the schematic: 0.1453 V (at least 0.05) at ss_hot_bcs
- row load_margin, met on the schematic: 0.0720373 V (at least 0.05) at ss_hot_bcs

``loop``: phase_margin_deg_50mv 75.06, crossover_mhz_50mv 23.31, phase_margin_deg_125mv 74.28, crossover_mhz_125mv 23.87, phase_margin_deg_200mv 73.48, crossover_mhz_200mv 23.84, phase_margin_deg 73.48.

- row phase_margin, met on the schematic: 73.48 deg (at least 60) at ss_hot_bcs

``step``: settle_ns_0 33.1, settle_ns_1 32.7, settle_ns 33.1.

- row settling, met on the schematic: 33.1 ns (at most 150) at ss_hot_bcs

``pretrim``: offset_zero_positive 0.37842, offset_zero_negative -0.34127, offset_full_positive 22.227, offset_full_negative -22.13, threshold 0.46066, detector_threshold 0.46066, offset_mv 0.01857, range_pos_mv 22.21, range_neg_mv -22.15, offset_per_range 0.0008385.

``idd``: supply -0.00072578, idd_ma 0.72578.

- row supply_current, met on the schematic: 0.725784 mA (at most 1.5) at ss_hot_bcs

``function``: code 0, offset_mv 0.3784, out_125mv 0.49849, out_50mv 0.19911, out_200mv 0.79796, error_mv 2.037.

- row function_typ, met on the schematic: 2.037 mV (at most 6) at ss_hot_bcs
- row function, met on the schematic: 2.037 mV (at most 6) at ss_hot_bcs

ff_cold_wcs
-----------

Fast transistors, high resistors and capacitors.

``openloop``: out_50mv 0.19888, n1_50mv 0.54398, pair_margin_50mv 0.15167, fold_margin_50mv 0.13106, fold_top_margin_50mv 0.41602, load_margin_50mv 0.91112, out_125mv 0.49854, n1_125mv 0.51958, pair_margin_125mv 0.21762, fold_margin_125mv 0.1074, fold_top_margin_125mv 0.44042, load_margin_125mv 0.61146, out_200mv 0.79826, n1_200mv 0.4997, pair_margin_200mv 0.28343, fold_margin_200mv 0.088124, fold_top_margin_200mv 0.4603, load_margin_200mv 0.31174, gain_db_50mv 67.82, ugf_mhz_50mv 95.8, gain_db_125mv 71.65, ugf_mhz_125mv 97.58, gain_db_200mv 72.52, ugf_mhz_200mv 98.26, dc_gain_db 67.82, ugf_mhz 95.8, fold_margin 0.08812, fold_top_margin 0.416.

- row dc_gain, met on the schematic: 67.82 dB (at least 60) at ff_cold_wcs
- row ugf, met on the schematic: 95.8 MHz (at least 50) at ff_cold_wcs
- row pair_margin, met on the schematic: 0.151669 V (at least 0.05) at ff_cold_wcs
- row fold_margin, met on the schematic: 0.08812 V (at least 0.05) at ff_cold_wcs
- row fold_top_margin, met on the schematic: 0.416 V (at least 0.05) at ff_cold_wcs
- row load_margin, met on the schematic: 0.311742 V (at least 0.05) at ff_cold_wcs

``loop``: phase_margin_deg_50mv 79.67, crossover_mhz_50mv 30.24, phase_margin_deg_125mv 79.16, crossover_mhz_125mv 30.96, phase_margin_deg_200mv 78.7, crossover_mhz_200mv 31.22, phase_margin_deg 78.7.

- row phase_margin, met on the schematic: 78.7 deg (at least 60) at ff_cold_wcs

``step``: settle_ns_0 47.5, settle_ns_1 47.7, settle_ns 47.7.

- row settling, met on the schematic: 47.7 ns (at most 150) at ff_cold_wcs

``pretrim``: offset_zero_positive 0.36436, offset_zero_negative -0.21119, offset_full_positive 18.267, offset_full_negative -18.058, threshold 0.53684, detector_threshold 0.53684, offset_mv 0.07658, range_pos_mv 18.19, range_neg_mv -18.13, offset_per_range 0.004223.

``idd``: supply -0.0008496, idd_ma 0.8496.

- row supply_current, met on the schematic: 0.849596 mA (at most 1.5) at ff_cold_wcs

``function``: code 0, offset_mv -0.2112, out_125mv 0.50084, out_50mv 0.2012, out_200mv 0.80055, error_mv 1.201.

- row function_typ, met on the schematic: 1.201 mV (at most 6) at ff_cold_wcs
- row function, met on the schematic: 1.201 mV (at most 6) at ff_cold_wcs
