Mismatch after trim
===================

The trim search runs on each of 30 fixed-seed mismatch samples, and the rows read the trimmed figures of every sample.

Written by ``novif/record.py`` on 2026-12-24 from ``signoff sim signoff/novif.toml trim --corner ss_cold --samples 30``, run at commit b906fd9. The run simulated novif_bias, novif_vref on their schematics, and the resonator loop, with its op-amps and trim banks, extracted from its layout.

Every deck of the run was rerun in plain ngspice with its model checks on (217 of 217 decks run in plain ngspice).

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
   * - ss_cold
     - 0
     - 3.9211
     - -21.579
     - 4.897
     - -2.059
     - 13.409
   * - ss_cold over the mismatch samples
     - 0
     - 3.8961..3.9616(sigma 0.0172)
     - -22.078..-20.767(sigma 0.344)
     - 4.8578..4.9525(sigma 0.025)
     - -2.845..-0.95(sigma 0.5)
     - 12.499..14.358(sigma 0.457)

Rows
----

- row f0_trimmed, met on the schematic: 4.897 MHz (at least 4.85, at most 5.15) at ss_cold
- row q_corners, met on the schematic: 13.409 (at least 11.5, at most 17) at ss_cold

