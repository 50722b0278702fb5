Code change while the filter runs
=================================

The range bit trim5 turns on at 5 us with the input at rest, which adds 16 units to every bank and takes the code from 32 below the typical code to the typical code. The figure is the largest excursion of out from its level before the change, and what is left of it from 5 us after the change on.

Written by ``novif/record.py`` on 2026-12-24 from ``signoff sim records/novif.toml codestep --corner tt``, run at commit 173fae7. The run simulated novif_bias, novif_vref on their schematics, and the resonator loop, with its op-amps and trim banks, extracted from its layout.

Every deck of the run was rerun in plain ngspice with its model checks on (1 of 1 decks run in plain ngspice).

codestep bench
--------------

.. list-table::
   :header-rows: 1

   * - Corner
     - before
     - highest
     - lowest
     - late_high
     - late_low
     - step_mv
     - late_mv
   * - tt
     - 0.89974
     - 0.96644
     - 0.82133
     - 0.90003
     - 0.89947
     - 78.407
     - 0.291

