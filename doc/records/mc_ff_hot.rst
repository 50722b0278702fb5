Mismatch after trim
===================

The trim search runs on each of 30 fixed-seed mismatch samples, and the rows read the trimmed figures of every sample.

Written by ``novif/record.py`` on 2026-12-24 from ``signoff sim signoff/novif.toml trim --corner ff_hot --samples 30``, run at commit b906fd9. The run simulated novif_bias, novif_vref on their schematics, and the resonator loop, with its op-amps and trim banks, extracted from its layout.

Every deck of the run was rerun in plain ngspice with its model checks on (186 of 186 decks run in plain ngspice).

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
   * - ff_hot
     - 30
     - 6.4974
     - 29.949
     - 5.0219
     - 0.438
     - 15.003
   * - ff_hot over the mismatch samples
     - 30..31(sigma 0.466)
     - 6.4768..6.5519(sigma 0.0205)
     - 29.536..31.037(sigma 0.411)
     - 4.9694..5.0315(sigma 0.0193)
     - -0.613..0.631(sigma 0.386)
     - 14.25..15.699(sigma 0.317)

Rows
----

- row f0_trimmed, met on the schematic: 5.0219 MHz (at least 4.85, at most 5.15) at ff_hot
- row q_corners, met on the schematic: 15.003 (at least 11.5, at most 17) at ff_hot

