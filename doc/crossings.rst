NOVIF at the crossings of the specification's ranges
====================================================

Each block's shortest bench runs once at the five crossing corners of crossings/novif.toml, outside CI. In ff_hot_low, ss_low_hot and ff_high_cold the passives and the transistors pull apart, and trim can still reach 5 MHz. In ss_hot and ff_cold the passives and the temperature push f0 the same way, which needs a capacitance ratio near 1.98, so the trim search is expected to stop short by about -8% and +6%. Every figure is listed, misses too.

Written by ``novif/record.py`` on 2026-12-24 from ``signoff sim crossings/novif.toml opamp startup bank stb trim wake --samples 0 --corner ff_hot_low,ss_low_hot,ff_high_cold,ss_hot,ff_cold``, run at commit 5f45d7e. The run simulated novif_bias, novif_opamp, novif_trim, novif_vref on their schematics, and the resonator loop, with its op-amps and trim banks, extracted from its layout.

Every deck of the run was rerun in plain ngspice with its model checks on (104 of 104 decks run in plain ngspice).

trim bench
----------

.. list-table::
   :header-rows: 1

   * - Corner
     - code
     - f0_before_mhz
     - err_before_pct
     - f0_mhz
     - err_pct
     - q
   * - ff_hot_low
     - 30
     - 6.45
     - 29
     - 4.9921
     - -0.159
     - 15.146
   * - ss_low_hot
     - 31
     - 6.5362
     - 30.724
     - 4.9944
     - -0.113
     - 15.189
   * - ff_high_cold
     - 0
     - 3.8945
     - -22.11
     - 4.8703
     - -2.593
     - 13.345
   * - ss_hot
     - 0
     - 3.6871
     - -26.258
     - 4.6024
     - -7.952
     - 13.688
   * - ff_cold
     - 31
     - 6.9252
     - 38.504
     - 5.2815
     - 5.629
     - 14.942

wake bench
----------

.. list-table::
   :header-rows: 1

   * - Corner
     - code
     - phase_deg
     - t_wake_us
     - gain_db
   * - ff_hot_low
     - 30
     - 90
     - 3.2
     - 23.346
   * - ss_low_hot
     - 31
     - 0
     - 3.2
     - 23.374
   * - ff_high_cold
     - 0
     - 270
     - 2.2
     - 20.613
   * - ss_hot
     - 0
     - 0
     - 3.6
     - 14.723
   * - ff_cold
     - 31
     - 0
     - 2.8
     - 17.593

startup bench
-------------

.. list-table::
   :header-rows: 1

   * - Corner
     - i_fast
     - i_slow
     - iref_ua
   * - ff_hot_low
     - 1.2647e-05
     - 1.2647e-05
     - 12.647
   * - ss_low_hot
     - 1.2792e-05
     - 1.2792e-05
     - 12.791
   * - ff_high_cold
     - 7.9251e-06
     - 7.9251e-06
     - 7.9251
   * - ss_hot
     - 9.2558e-06
     - 9.2558e-06
     - 9.2558
   * - ff_cold
     - 1.0868e-05
     - 1.0868e-05
     - 10.868

stb bench
---------

.. list-table::
   :header-rows: 1

   * - Corner
     - pm_a1_deg
     - f_a1_mhz
     - crossings_a1
     - code_a1
     - pm_a3_deg
     - f_a3_mhz
     - crossings_a3
     - code_a3
     - pm_loop_deg
     - f_loop_mhz
     - crossings_loop
     - code_loop
     - pm_buffer_deg
     - f_buffer_mhz
     - crossings_buffer
     - code_buffer
   * - ff_hot_low
     - 82.86
     - 97.185
     - 1
     - 31
     - 80.85
     - 164.13
     - 2
     - 0
     - 48.89
     - 55.612
     - 1
     - 31
     - 88.27
     - 0.534
     - 1
     - 0
   * - ss_low_hot
     - 85.43
     - 94.72
     - 1
     - 31
     - 81.38
     - 171.66
     - 2
     - 0
     - 50.3
     - 53.277
     - 1
     - 31
     - 88.34
     - 0.511
     - 1
     - 0
   * - ff_high_cold
     - 77
     - 169.17
     - 1
     - 0
     - 48.17
     - 245.14
     - 2
     - 0
     - 70.06
     - 48.891
     - 1
     - 31
     - 88.28
     - 0.451
     - 1
     - 0
   * - ss_hot
     - 89.99
     - 76.966
     - 1
     - 31
     - 72.1
     - 170.54
     - 2
     - 0
     - 60.59
     - 37.197
     - 1
     - 31
     - 88.57
     - 0.353
     - 1
     - 0
   * - ff_cold
     - 80.33
     - 192.06
     - 1
     - 0
     - 53.52
     - 279.2
     - 2
     - 0
     - 59.78
     - 71.339
     - 1
     - 31
     - 87.76
     - 0.691
     - 1
     - 0

bank bench
----------

.. list-table::
   :header-rows: 1

   * - Corner
     - span_pct
     - step_pct
     - wrc_mrad
     - cmid_pf
     - c0_pf
     - c31_pf
     - c12_pf
   * - ff_hot_low
     - 26.041
     - 1.6801
     - 0.78185
     - 2.7065
     - 2.0017
     - 3.4113
     - 2.5474
   * - ss_low_hot
     - 26.046
     - 1.6805
     - 1.7164
     - 2.7064
     - 2.0015
     - 3.4113
     - 2.5473
   * - ff_high_cold
     - 26.05
     - 1.6807
     - 0.39637
     - 3.6502
     - 2.6993
     - 4.601
     - 3.4354
   * - ss_hot
     - 26.047
     - 1.6805
     - 2.2264
     - 3.6503
     - 2.6995
     - 4.601
     - 3.4356
   * - ff_cold
     - 26.05
     - 1.6807
     - 0.32796
     - 2.7063
     - 2.0013
     - 3.4113
     - 2.5471

opamp bench
-----------

.. list-table::
   :header-rows: 1

   * - Corner
     - idd_ma
     - a0_db
     - ugf
     - phase_ugf
     - phase_5meg
     - ugf_mhz
     - pm_deg
     - excess_5meg_deg
   * - ff_hot_low
     - 1.8195
     - 67.778
     - 1.7104e+08
     - -1.876
     - -1.5817
     - 171.04
     - 72.512
     - 0.62703
   * - ss_low_hot
     - 1.8337
     - 69.225
     - 1.6678e+08
     - -1.8245
     - -1.5833
     - 166.78
     - 75.466
     - 0.71916
   * - ff_high_cold
     - 1.1824
     - 71.695
     - 2.6632e+08
     - -2.1322
     - -1.55
     - 266.32
     - 57.835
     - -1.1921
   * - ss_hot
     - 1.3362
     - 69.475
     - 1.5754e+08
     - -1.7583
     - -1.5577
     - 157.54
     - 79.255
     - -0.75008
   * - ff_cold
     - 1.6086
     - 72.564
     - 2.9082e+08
     - -2.0913
     - -1.5768
     - 290.82
     - 60.18
     - 0.34204

Rows
----

- row f0_trimmed, missed on the schematic: 4.6024 MHz (at least 4.85, at most 5.15) at ss_hot; 5 values from 4.6024 to 5.2815, 2 outside
- row q_corners, met on the schematic: 15.189 (at least 11.5, at most 17) at ss_low_hot; 5 values from 13.345 to 15.189
- row tone_corners, missed on the schematic: 14.723 dB (at least 19.5, at most 25) at ss_hot; 5 values from 14.723 to 23.374, 2 outside
- row wake_time, met on the schematic: 3.6 us (at most 10) at ss_hot; 5 values from 2.2 to 3.6
- row startup, met on the schematic: 7.92508 uA (at least 4) at ff_high_cold; 5 values from 7.9251 to 12.791
- row pm_a1, met on the schematic: 77 deg (at least 55) at ff_high_cold; 5 values from 77 to 89.99
- row pm_a3, missed on the schematic: 48.17 deg (at least 55) at ff_high_cold; 5 values from 48.17 to 81.38, 2 outside
- row pm_buffer, met on the schematic: 87.76 deg (at least 55) at ff_cold; 5 values from 87.76 to 88.57
- row pm_loop, met on the schematic: 48.89 deg (at least 45) at ff_hot_low; 5 values from 48.89 to 70.06
- row trim_span, met on the schematic: 26.0407 % (at least 25) at ff_hot_low; 5 values from 26.041 to 26.05
- row trim_step, met on the schematic: 1.68067 % (at most 1.7) at ff_high_cold; 5 values from 1.6801 to 1.6807
- row switch_loss, met on the schematic: 2.2264 mrad (at most 5) at ss_hot; 5 values from 0.32796 to 2.2264

