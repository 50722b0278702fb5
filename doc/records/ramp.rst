Supply ramps with en high
=========================

The supply, the trim pins and the signal's mid-rail ramp together from 0 V with en tied to the supply, over 1 us and over 100 us. Each figure is the error of vcm and of out from half the supply, 30 us after the ramp ends.

Written by ``novif/record.py`` on 2026-12-24 from ``signoff sim records/novif.toml ramp --corner tt,ss_cold,ff_hot --at ramp=1u,100u``, run at commit 26997e9. The run simulated novif_bias, novif_vref on their schematics, and the resonator loop, with its op-amps and trim banks, extracted from its layout.

Every deck of the run was rerun in plain ngspice with its model checks on (6 of 6 decks run in plain ngspice).

ramp bench
----------

.. list-table::
   :header-rows: 1

   * - Corner
     - vcm_v
     - out_v
     - vcm_err_mv
     - out_err_mv
   * - tt ramp=1u
     - 0.89897
     - 0.89974
     - -1.0287
     - -0.2601
   * - tt ramp=100u
     - 0.89897
     - 0.89974
     - -1.0287
     - -0.2602
   * - ss_cold ramp=1u
     - 0.80815
     - 0.80865
     - -1.8487
     - -1.3456
   * - ss_cold ramp=100u
     - 0.80815
     - 0.80865
     - -1.8487
     - -1.3456
   * - ff_hot ramp=1u
     - 0.98964
     - 0.99251
     - -0.3597
     - 2.5105
   * - ff_hot ramp=100u
     - 0.98964
     - 0.99251
     - -0.3597
     - 2.5105

