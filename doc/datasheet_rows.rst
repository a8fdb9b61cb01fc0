.. Written by doc/datasheet_rows.py from the run folders of the clean-clone CI run of 445980f; do not edit.

.. list-table:: Rows of the specification
   :header-rows: 1
   :widths: 20 11 15 15 15 24

   * - Row
     - Limit
     - tt, margin
     - ss_hot, margin
     - ff_cold, margin
     - Source
   * - ``segment_min_delay``
     - ≤ 70 ps
     - 42.764, 27.236
     - 57.070, 12.930
     - 33.854, 36.146
     - schematic, bench ``line``
   * - ``segment_max_delay``
     - ≥ 172 ps
     - 299.385, 127.385
     - 404.694, 232.694
     - 231.442, 59.442
     - schematic, bench ``line``
   * - ``calibrated_monotonic``
     - ≥ 0 ps
     - −0.421, −0.421
     - −1.502, −1.502
     - −0.847, −0.847
     - schematic, bench ``line``, not met
   * - ``calibrated_max_step``
     - ≤ 2 fine steps
     - 2.640, −0.640
     - 2.601, −0.601
     - 2.296, −0.296
     - schematic, bench ``line``, not met
   * - ``lock_from_reset``
     - ≤ 384 cycles
     - 292, 92
     - 268, 116
     - 340, 44
     - model, on the committed segment tables
   * - ``lock_from_reset_fast`` (stretch)
     - ≤ 256 cycles
     - 292, −36
     - 268, −12
     - 340, −84
     - model, on the committed segment tables, not met
   * - ``relock_after_standby``
     - ≤ 160 cycles
     - 148, 12
     - 148, 12
     - 148, 12
     - model, on the committed segment tables
   * - ``dither`` (stretch)
     - ≤ 2 ps
     - 0.767, 1.233
     - 1.136, 0.864
     - 0.449, 1.551
     - model, on the committed segment tables
   * - ``random_jitter``
     - ≤ 1 ps
     - 0.230, 0.770
     - 0.328, 0.672
     - 0.188, 0.812
     - model, on the committed segment tables
   * - ``lock_typical``
     - ≥ 1
     - 1, 0
     -
     -
     - transistors, bench ``loop``
   * - ``lock_every_corner``
     - ≥ 1
     - 1, 0
     - 1, 0
     - 1, 0
     - transistors, bench ``loop``, at ff_cold in the reference run
   * - ``static_error``
     - ±4 ps
     - −0.336, 3.664
     - −0.260, 3.740
     - 0.045, 3.955
     - transistors, bench ``loop``, at ff_cold in the reference run
   * - ``model_agreement``
     - ≤ 20 %
     - 12.9, 7.1
     - 14.8, 5.2
     - 6.5, 13.5
     - transistors, bench ``loop``, at ff_cold in the settling run
   * - ``analog_power``
     - ≤ 2 mW
     - 1.2127, 0.7873
     -
     -
     - transistors, bench ``loop``
   * - ``slave_mismatch``
     - ≤ 6 ps
     - 4.439, 1.561
     - 5.719, 0.281
     - 3.344, 2.656
     - schematic, bench ``mismatch`` (segment bench, 8 seeds)
   * - ``supply_jitter``
     - ≤ 8 ps
     - 3.504, 4.496
     - 4.229, 3.771
     - 2.411, 5.589
     - schematic, bench ``supply``
   * - ``logic_bench``
     - ≤ 0
     - 0, 0
     -
     -
     - logic bench, RTL in Icarus against the model's plant tables
   * - ``logic_bench_cases``
     - ≥ 6
     - 29, 23
     -
     -
     - logic bench, RTL in Icarus against the model's plant tables
   * - ``logic_setup_slow``
     - ≥ 0 ps
     - 23.317, 23.317
     -
     -
     - routed logic, bench ``flow``
   * - ``logic_hold_slow``
     - ≥ 0 ps
     - 62.677, 62.677
     -
     -
     - routed logic, bench ``flow``
   * - ``logic_setup_fast``
     - ≥ 0 ps
     - 161.841, 161.841
     -
     -
     - routed logic, bench ``flow``
   * - ``logic_hold_fast``
     - ≥ 0 ps
     - 28.593, 28.593
     -
     -
     - routed logic, bench ``flow``
   * - ``logic_route_violations``
     - ≤ 0
     - 0, 0
     -
     -
     - routed logic, bench ``flow``
   * - ``logic_power`` (stretch)
     - reported
     - 1.396 mW
     -
     -
     - routed logic, bench ``flow``

The design also holds rows of its own.

.. list-table:: Rows of the design
   :header-rows: 1
   :widths: 20 11 15 15 15 24

   * - Row
     - Limit
     - tt, margin
     - ss_hot, margin
     - ff_cold, margin
     - Source
   * - ``segment_edge_skew``
     - ≤ 4 ps
     - 3.675, 0.325
     - 5.378, −1.378
     - 2.298, 1.702
     - schematic, bench ``line``, not met
   * - ``static_error_fall``
     - ±4 ps
     - 1.393, 2.607
     - 1.038, 2.962
     - 1.883, 2.117
     - transistors, bench ``loop``, at ff_cold in the reference run
   * - ``strobe_duty_cycle``
     - 48 to 52 %
     - 50.76, 1.24
     - 50.54, 1.46
     - 50.73, 1.27
     - transistors, bench ``loop``, at ff_cold in the reference run
   * - ``segment_headroom``
     - ≥ 4 ps
     - 23.132, 19.132
     - 4.390, 0.390
     - 34.863, 30.863
     - schematic, bench ``line``
   * - ``cal_ripple_error``
     - ≤ 1 fine steps
     - 1.5, −0.5
     - 0.5, 0.5
     - 0.5, 0.5
     - model, on the committed segment tables, not met
   * - ``strobe_integrity``
     - ≤ 0 edges
     - 1, −1
     - 1, −1
     - 1, −1
     - schematic, bench ``glitch``, not met
