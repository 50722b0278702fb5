Design review
=============

The plan was reviewed before any design work, by reading and arithmetic on small linear models, and the plan was changed where a finding showed a fault. This table carries each finding forward with the test or run that now covers it. A run named ``signoff run`` is ``signoff run signoff/novif.toml``, which ``make test`` and CI run, and its figures come from the schematic until the loop is drawn.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 28 30

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - Probes for the stability bench cannot sit inside ``novif_loop`` or ``novif_vref``, because sign-off drops a deck's copies of listed cells, an ideal source inside a cell fails LVS, and the extracted netlist has no probes.
     - serious
     - Each break is a pair of ports (a1o/out, x3/x3f, x3/x3c, vfo/vcm). ``novif_open`` keeps the pairs apart, ``novif`` joins them, and the stb deck probes between the pairs.
     - stb bench in ``signoff run`` at tt, ss_cold and ff_hot on the schematic. The run on the extracted loop waits for the layout.
   * - 2
     - Return ratios that enclose the Q = 14 resonator cross 0 dB near f0 with a few degrees, so a first-crossing measure fails pm_a3 and pm_loop on a stable circuit.
     - serious
     - The margin is read at the last falling crossing above a frequency well clear of f0, and the bench prints that crossing's frequency and the count of crossings above it. The plan put that frequency at 50 MHz. At ss_cold the integrator-inverter loop crosses at 41.9 MHz, so the bench reads above 20 MHz, which is still twice the highest f0 that any code gives at a locked corner (8.18 MHz at ff_hot, code 0, from ``signoff sim signoff/novif.toml ac --corner ff_hot --at code=0``).
     - ``test_margin_skips_the_resonator_dip``, ``test_margin_last_of_several_crossings`` (worse margin last and first), ``test_margin_negative_for_an_unstable_loop`` and ``test_margin_without_a_crossing_above`` in ``tests/test_measure.py``; stb bench in ``signoff run``.
   * - 3
     - The integrator-inverter loop misses 45 degrees with a zero at 1.5 GBW, most of all at ff_hot, where the MIM Cc shrinks and GBW rises while the second pole does not.
     - serious
     - C_a and C_f (0.5 pF) swamp the capacitance of s3. The op-amp's compensation was sized in the resonator at ff_hot with the trim at code 31. R_3 lowers A3's feedback factor, which also moves the loop's crossover down.
     - pm_loop and pm_a3 rows in ``signoff run`` at every corner, each the smaller of codes 0 and 31: pm_loop 66.8, 71.2 and 59.2 degrees at tt, ss_cold and ff_hot.
   * - 4
     - The 5-bit bank with steps under 1.7% reaches a capacitance ratio of at most 1.716 against 1.74 needed at the locked corners, and about 1.98 at the passive extremes against the opposite temperature.
     - serious
     - Identical 5 um MIM units everywhere, typical point at code 12 (0.94 of mid-scale), GBW near 200 MHz at typical. The crossings of passives against temperature are run outside CI.
     - trim bench in ``signoff run``: f0 after trim -1.81% at ss_cold (code 0, the end of the range), +0.61% at ff_hot (code 30). The crossing runs are not done yet and are listed in ``signoff/pending``.
   * - 5
     - Plain successive approximation can end a whole step from the best code.
     - minor
     - The search compares its final code with the next code up.
     - ``test_search_finds_the_nearest_code`` (best code below and above the midpoint), ``test_search_on_a_table_with_a_known_best_code``, ``test_search_at_the_ends_of_the_range``; trim bench.
   * - 6
     - The long record would read Q from the -3 dB bandwidth, which shows a clean peak for an unstable conventional loop.
     - serious (for the record)
     - Pole Q comes from the poles, and right-half-plane poles are reported as such.
     - Not covered yet. It comes with the model and is listed in ``signoff/pending``.
   * - 7
     - A3's GBW counts twice in Q, so a 5% error on A3 moves Q by about 4.5%.
     - minor
     - A3 sits in the middle of the op-amp row in the layout.
     - q_mismatch row with 30 samples in ``signoff run``: Q from 12.47 to 16.76 on the schematic. The layout is not drawn yet.
   * - 8
     - The Q budget at typical was optimistic, with switch loss and the zero's lead to be bought back by A0 and GBW.
     - serious
     - A0 of at least 70 dB in circuit and GBW near 200 MHz. ``make opamp`` measures 70.9 dB and 211 MHz at tt in A3's load. The first full runs showed that Q lands high, not low, and that cause is recorded in the failure record.
     - q_typ row in ``signoff run``: 14.14 at tt.
   * - 9
     - Noise on vcm exceeded its share with a 20 uA follower tail into 20 pF.
     - minor
     - The follower runs its tail from one 10 uA bias output into 20 pF.
     - noise_typ row (38.4 nV/rtHz at tt) and wake_time row in ``signoff run``.
   * - 10
     - vcm settling at ss_cold takes longer than its share of the wake-up time.
     - minor
     - Budget of 2.5 us for this step. The follower alone took 4.9 us at ss_cold, so a short fast-settle window was added to the reference.
     - wake_time row in ``signoff run``: 2.8 us at ss_cold.
   * - 11
     - Rows stated on the schematic are judged on the extracted loop once it is drawn.
     - minor
     - Each bench log and the README name the netlist of every figure.
     - README results table, and the netlist column of ``build/signoff/novif/spec/values.csv``.
