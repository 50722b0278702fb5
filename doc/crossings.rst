NOVIF at the crossings of the specification's ranges
====================================================

Each block's shortest bench runs once at the four crossing corners of crossings/novif.toml, outside CI. In ff_hot_low and ss_low_hot the transistors and the passives pull apart at low supply. In ff_high_cold and fs_high_cold the op-amps' unity-gain frequency is highest while the passives hold f0 low, which tests A3's own loop at code 0. ss_hot and ff_cold, the passives' extremes against temperature, are locked corners and run in CI. Every figure is listed, misses too.

Written by ``novif/record.py`` on 2026-12-25 from ``signoff sim crossings/novif.toml opamp startup bank stb trim wake --samples 0 --corner ff_hot_low,ss_low_hot,ff_high_cold,fs_high_cold``, run at commit 7303c6f. The run simulated novif_bias, novif_opamp, novif_trim, novif_vref on their schematics, and the resonator loop, with its op-amps and trim banks, extracted from its layout.

Every deck of the run was rerun in plain ngspice with its model checks on (84 of 84 decks run in plain ngspice).

trim bench
----------

.. list-table::
   :header-rows: 1

   * - Corner
     - code
     - units
     - f0_before_mhz
     - err_before_pct
     - f0_mhz
     - err_pct
     - q
   * - ff_hot_low
     - 52
     - 36
     - 6.4197
     - 28.393
     - 4.9696
     - -0.608
     - 14.729
   * - ss_low_hot
     - 53
     - 37
     - 6.5096
     - 30.191
     - 4.9707
     - -0.586
     - 14.588
   * - ff_high_cold
     - 4
     - 4
     - 3.8796
     - -22.408
     - 5.0538
     - 1.077
     - 13.621
   * - fs_high_cold
     - 5
     - 5
     - 3.9104
     - -21.792
     - 4.9807
     - -0.387
     - 13.878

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
     - 52
     - 90
     - 3.2
     - 22.97
   * - ss_low_hot
     - 53
     - 0
     - 3
     - 22.975
   * - ff_high_cold
     - 4
     - 0
     - 2.6
     - 22.306
   * - fs_high_cold
     - 5
     - 270
     - 3.2
     - 22.808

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
   * - fs_high_cold
     - 8.2359e-06
     - 8.2359e-06
     - 8.2359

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
     - 81.47
     - 90.759
     - 1
     - 63
     - 77.05
     - 166.66
     - 2
     - 0
     - 49.02
     - 52.36
     - 1
     - 63
     - 88.27
     - 0.534
     - 1
     - 0
   * - ss_low_hot
     - 84.15
     - 90.346
     - 1
     - 63
     - 72.24
     - 182.14
     - 2
     - 0
     - 51.61
     - 50.371
     - 1
     - 63
     - 88.34
     - 0.511
     - 1
     - 0
   * - ff_high_cold
     - 88.71
     - 88.048
     - 1
     - 63
     - 67.45
     - 217.6
     - 2
     - 0
     - 61.2
     - 43.324
     - 1
     - 63
     - 88.28
     - 0.451
     - 1
     - 0
   * - fs_high_cold
     - 86.58
     - 88.74
     - 1
     - 63
     - 60.86
     - 208.35
     - 2
     - 0
     - 60.66
     - 43.837
     - 1
     - 63
     - 88.23
     - 0.456
     - 1
     - 0

bank bench
----------

.. list-table::
   :header-rows: 1

   * - Corner
     - span_pct
     - step_pct
     - twin_pct
     - wrc_mrad
     - cmid_pf
     - c0_pf
     - c63_pf
   * - ff_hot_low
     - 38.196
     - 1.6254
     - 3.7537e-13
     - 0.78185
     - 2.7976
     - 1.729
     - 3.8662
   * - ss_low_hot
     - 38.204
     - 1.6258
     - 0
     - 1.7164
     - 2.7974
     - 1.7287
     - 3.8662
   * - ff_high_cold
     - 38.211
     - 1.626
     - 3.2116e-14
     - 0.39637
     - 3.7729
     - 2.3312
     - 5.2145
   * - fs_high_cold
     - 38.211
     - 1.626
     - 2.1411e-14
     - 0.64349
     - 3.7729
     - 2.3312
     - 5.2145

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
     - 1.7931e+08
     - -1.9079
     - -1.5798
     - 179.31
     - 70.686
     - 0.51713
   * - ss_low_hot
     - 1.8337
     - 69.225
     - 1.8267e+08
     - -1.8786
     - -1.5797
     - 182.67
     - 72.366
     - 0.50837
   * - ff_high_cold
     - 1.1824
     - 71.695
     - 2.2042e+08
     - -1.8608
     - -1.5613
     - 220.42
     - 73.387
     - -0.54565
   * - fs_high_cold
     - 1.2192
     - 72.017
     - 2.1978e+08
     - -1.9356
     - -1.5613
     - 219.78
     - 69.1
     - -0.54141

Rows
----

- row f0_trimmed, met on the schematic: 5.0538 MHz (at least 4.85, at most 5.15) at ff_high_cold; 4 values from 4.9696 to 5.0538
- row q_corners, met on the schematic: 13.621 (at least 11.5, at most 17) at ff_high_cold; 4 values from 13.621 to 14.729
- row tone_corners, met on the schematic: 22.975 dB (at least 19.5, at most 25) at ss_low_hot; 4 values from 22.306 to 22.975
- row wake_time, met on the schematic: 3.2 us (at most 10) at ff_hot_low; 4 values from 2.6 to 3.2
- row startup, met on the schematic: 7.92508 uA (at least 4) at ff_high_cold; 4 values from 7.9251 to 12.791
- row pm_a1, met on the schematic: 81.47 deg (at least 55) at ff_hot_low; 4 values from 81.47 to 88.71
- row pm_a3, met on the schematic: 60.86 deg (at least 55) at fs_high_cold; 4 values from 60.86 to 77.05
- row pm_buffer, met on the schematic: 88.23 deg (at least 55) at fs_high_cold; 4 values from 88.23 to 88.34
- row pm_loop, met on the schematic: 49.02 deg (at least 45) at ff_hot_low; 4 values from 49.02 to 61.2
- row trim_span, met on the schematic: 38.1957 % (at least 25) at ff_hot_low; 4 values from 38.196 to 38.211
- row trim_step, met on the schematic: 1.62602 % (at most 1.7) at ff_high_cold; 4 values from 1.6254 to 1.626
- row switch_loss, met on the schematic: 1.71636 mrad (at most 5) at ss_low_hot; 4 values from 0.39637 to 1.7164

