Mismatch after trim
===================

The trim search runs on each of 30 fixed-seed mismatch samples, and the rows read the trimmed figures of every sample.

Written by ``novif/record.py`` on 2026-12-24 from ``signoff sim signoff/novif.toml trim --corner tt --samples 30``, run at commit b906fd9. The run simulated novif_bias, novif_vref on their schematics, and the resonator loop, with its op-amps and trim banks, extracted from its layout.

Every deck of the run was rerun in plain ngspice with its model checks on (155 of 155 decks run in plain ngspice).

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
   * - tt
     - 12
     - 4.9683
     - -0.634
     - 4.9683
     - -0.634
     - 14.162
   * - tt over the mismatch samples
     - 11..12(sigma 0.466)
     - 4.9465..5.0137(sigma 0.0178)
     - -1.069..0.274(sigma 0.356)
     - 4.9626..5.0382(sigma 0.027)
     - -0.748..0.765(sigma 0.54)
     - 13.333..14.997(sigma 0.394)

Rows
----

- row f0_trimmed, met on the schematic: 4.9683 MHz (at least 4.85, at most 5.15) at tt
- row q_corners, met on the schematic: 14.162 (at least 11.5, at most 17) at tt

