Supply of each op-amp
=====================

The resonator loop alone, extracted with the resistance of its wiring as well as its capacitance (records/novif_loop_rc.toml), rests at the typical code with vdd and vss applied at the loop's rail labels. Each op-amp's supply is read at the extracted nodes where its output stage meets the rails: vdd at the enable switch's supply strips (the lowest of them) and vss at the output sinks' source strips (the highest). The three op-amps must agree within 10 mV.

Written by ``novif/record.py`` on 2026-12-25 from ``signoff sim records/novif_loop_rc.toml supplies --corner tt``, run at commit 6e8289d. The run simulated every cell of its benches extracted from its layout, with the parasitics that its configuration sets.

Every deck of the run was rerun in plain ngspice with its model checks on (1 of 1 decks run in plain ngspice).

supplies bench
--------------

.. list-table::
   :header-rows: 1

   * - Corner
     - vdd_a1_v
     - vss_a1_mv
     - vdd_a3_v
     - vss_a3_mv
     - vdd_a2_v
     - vss_a2_mv
     - vdd_spread_mv
     - vss_spread_mv
   * - tt
     - 1.7883
     - 8.8
     - 1.7904
     - 7.21
     - 1.7909
     - 6.52
     - 2.59
     - 2.29

