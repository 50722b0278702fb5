Q across the trim range
=======================

The AC bench runs at codes 0, 12 and 31 at tt. With the balance of the compensation switched with the code, Q must stay within 2% of its code-12 value at both ends of the range.

Written by ``novif/record.py`` on 2026-12-24 from ``signoff sim signoff/novif.toml ac --corner tt --samples 0 --at code=0,12,31``, run at commit b906fd9. The run simulated novif_bias, novif_vref on their schematics, and the resonator loop, with its op-amps and trim banks, extracted from its layout.

Every deck of the run was rerun in plain ngspice with its model checks on (3 of 3 decks run in plain ngspice).

ac bench
--------

.. list-table::
   :header-rows: 1

   * - Corner
     - f0_mhz
     - q
     - gain_db
   * - tt code=0.0
     - 6.1985
     - 14.12
     - 22.798
   * - tt code=12.0
     - 4.9683
     - 14.162
     - 22.87
   * - tt code=31.0
     - 3.7863
     - 14.223
     - 22.954

Rows
----

- row q_typ, met on the schematic: 14.223 (at least 13, at most 15) at tt code=31.0; 3 values from 14.12 to 14.223

