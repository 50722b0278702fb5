Mismatch after trim
===================

The trim search runs on each of 30 fixed-seed mismatch samples, and the rows read the trimmed figures of every sample.

Written by ``novif/record.py`` on 2026-12-24 from ``signoff sim signoff/novif.toml trim --corner ss_hot --samples 30``, run at commit 7303c6f. The run simulated novif_bias, novif_vref on their schematics, and the resonator loop, with its op-amps and trim banks, extracted from its layout.

Every deck of the run was rerun in plain ngspice with its model checks on (217 of 217 decks run in plain ngspice).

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
   * - ss_hot
     - 2
     - 2
     - 3.6743
     - -26.514
     - 4.9932
     - -0.136
     - 13.582
   * - ss_hot over the mismatch samples
     - 2
     - 2
     - 3.6522..3.6876(sigma 0.0104)
     - -26.956..-26.249(sigma 0.207)
     - 4.957..5.0149(sigma 0.0159)
     - -0.861..0.298(sigma 0.317)
     - 12.753..14.326(sigma 0.365)

Rows
----

- row f0_trimmed, met on the schematic: 4.9932 MHz (at least 4.85, at most 5.15) at ss_hot
- row q_corners, met on the schematic: 13.582 (at least 11.5, at most 17) at ss_hot

