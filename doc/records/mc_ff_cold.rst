Mismatch after trim
===================

The trim search runs on each of 30 fixed-seed mismatch samples, and the rows read the trimmed figures of every sample.

Written by ``novif/record.py`` on 2026-12-24 from ``signoff sim signoff/novif.toml trim --corner ff_cold --samples 30``, run at commit 7303c6f. The run simulated novif_bias, novif_vref on their schematics, and the resonator loop, with its op-amps and trim banks, extracted from its layout.

Every deck of the run was rerun in plain ngspice with its model checks on (186 of 186 decks run in plain ngspice).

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
   * - ff_cold
     - 57
     - 41
     - 6.8915
     - 37.83
     - 5.01
     - 0.201
     - 14.697
   * - ff_cold over the mismatch samples
     - 57
     - 41
     - 6.8423..6.9205(sigma 0.0215)
     - 36.846..38.409(sigma 0.43)
     - 4.9804..5.0269(sigma 0.0141)
     - -0.393..0.538(sigma 0.282)
     - 14.069..15.235(sigma 0.285)

Rows
----

- row f0_trimmed, met on the schematic: 5.01 MHz (at least 4.85, at most 5.15) at ff_cold
- row q_corners, met on the schematic: 14.697 (at least 11.5, at most 17) at ff_cold

