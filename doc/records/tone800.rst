Tone at 800 mVpp
================

A 5 MHz tone at twice the tone row's level, at the typical code. The plate voltages are the lowest and highest of every trim plate in the four banks, and a plate below about -0.3 V would forward-bias its switch's junction.

Written by ``novif/record.py`` on 2026-12-24 from ``signoff sim records/novif.toml tone800 --corner tt``, run at commit 26997e9. The run simulated novif_bias, novif_vref on their schematics, and the resonator loop, with its op-amps and trim banks, extracted from its layout.

Every deck of the run was rerun in plain ngspice with its model checks on (1 of 1 decks run in plain ngspice).

tone800 bench
-------------

.. list-table::
   :header-rows: 1

   * - Corner
     - plate_min_v
     - plate_max_v
     - out_mvpp
     - gain_db
     - thd_pct
   * - tt
     - -5.4989e-05
     - 1.2361
     - 782.59
     - 22.723
     - 0.638

