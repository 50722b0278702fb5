Start-up over mismatch
======================

The start-up bench ramps the supply from 0 V with en high on 30 fixed-seed mismatch samples at ss_cold, where the reference current is lowest.

Written by ``novif/record.py`` on 2026-12-24 from ``signoff sim signoff/novif.toml startup --corner ss_cold --samples 30``, run at commit 5f45d7e. The run simulated novif_bias on their schematics, and the resonator loop, with its op-amps and trim banks, extracted from its layout.

Every deck of the run was rerun in plain ngspice with its model checks on (31 of 31 decks run in plain ngspice).

startup bench
-------------

.. list-table::
   :header-rows: 1

   * - Corner
     - i_fast
     - i_slow
     - iref_ua
   * - ss_cold
     - 7.309e-06
     - 7.309e-06
     - 7.309
   * - ss_cold over the mismatch samples
     - 6.365e-06..8.2186e-06(sigma 4.86e-07)
     - 6.031e-06..7.9964e-06(sigma 4.98e-07)
     - 6.031..7.7154(sigma 0.44)

Rows
----

- row startup, met on the schematic: 7.30902 uA (at least 4) at ss_cold

