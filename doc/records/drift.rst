Centre frequency over temperature and supply
============================================

The AC bench runs at tt at the typical code, at -40, 27 and 85 C and at 1.62, 1.8 and 1.98 V. The code is held fixed, so f0 moves with the resistors' temperature coefficient, and a code found at one temperature does not hold at another.

Written by ``novif/record.py`` on 2026-12-24 from ``signoff sim signoff/novif.toml ac --corner tt --samples 0 --at temp=-40,27,85 --at vdd=1.62,1.8,1.98``, run at commit 173fae7. The run simulated novif_bias, novif_vref on their schematics, and the resonator loop, with its op-amps and trim banks, extracted from its layout.

Every deck of the run was rerun in plain ngspice with its model checks on (9 of 9 decks run in plain ngspice).

ac bench
--------

.. list-table::
   :header-rows: 1

   * - Corner
     - f0_mhz
     - q
     - gain_db
   * - tt temp=-40.0 vdd=1.62
     - 5.0761
     - 13.626
     - 22.528
   * - tt temp=-40.0 vdd=1.8
     - 5.096
     - 13.862
     - 22.68
   * - tt temp=-40.0 vdd=1.98
     - 5.1129
     - 13.985
     - 22.762
   * - tt temp=27.0 vdd=1.62
     - 4.9295
     - 13.84
     - 22.689
   * - tt temp=27.0 vdd=1.8
     - 4.9474
     - 14.008
     - 22.796
   * - tt temp=27.0 vdd=1.98
     - 4.9619
     - 14.095
     - 22.854
   * - tt temp=85.0 vdd=1.62
     - 4.7692
     - 13.95
     - 22.784
   * - tt temp=85.0 vdd=1.8
     - 4.7867
     - 14.071
     - 22.863
   * - tt temp=85.0 vdd=1.98
     - 4.8004
     - 14.136
     - 22.907

Rows
----

- row q_typ, met on the schematic: 13.626 (at least 13, at most 15) at tt temp=-40.0 vdd=1.62; 9 values from 13.626 to 14.136

