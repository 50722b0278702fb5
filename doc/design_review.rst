Design review
=============

The plan was reviewed before any design work, by reading and arithmetic on small linear models, and the plan was changed where a finding showed a fault. This table carries each finding forward with the test or run that now covers it. A run named ``signoff run`` is ``signoff run signoff/novif.toml``, which ``make test`` and CI run, and the figures of each table come from the netlists of its time: the extracted loop with the bias block and the reference on their schematics, until the last section, where every block is drawn and extracted.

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
     - stb bench in ``signoff run`` at tt, ss_cold and ff_hot on the extracted loop.
   * - 2
     - Return ratios that enclose the Q = 14 resonator cross 0 dB near f0 with a few degrees, so a first-crossing measure fails pm_a3 and pm_loop on a stable circuit.
     - serious
     - The margin is read at the last falling crossing above a frequency well clear of f0, and the bench prints that crossing's frequency and the count of crossings above it. The plan put that frequency at 50 MHz. At ss_cold the integrator-inverter loop crosses at 41.9 MHz, so the bench reads above 20 MHz, which is still twice the highest f0 that any code gives at a locked corner (8.18 MHz at ff_hot, code 0, from ``signoff sim signoff/novif.toml ac --corner ff_hot --at code=0``).
     - ``test_margin_skips_the_resonator_dip``, ``test_margin_last_of_several_crossings`` (worse margin last and first), ``test_margin_negative_for_an_unstable_loop`` and ``test_margin_without_a_crossing_above`` in ``tests/test_measure.py``; stb bench in ``signoff run``.
   * - 3
     - The integrator-inverter loop misses 45 degrees with a zero at 1.5 GBW, most of all at ff_hot, where the MIM Cc shrinks and GBW rises while the second pole does not.
     - serious
     - C_a and C_f (0.5 pF) swamp the capacitance of s3. The op-amp's compensation was sized in the resonator at ff_hot with the trim at code 31. R_3 lowers A3's feedback factor, which also moves the loop's crossover down.
     - pm_loop and pm_a3 rows in ``signoff run`` at every corner, each the smaller of codes 0 and 31: pm_loop 60.1, 65.1 and 51.7 degrees at tt, ss_cold and ff_hot on the extracted loop (66.8, 71.2 and 59.2 on the first netlist).
   * - 4
     - The 5-bit bank with steps under 1.7% reaches a capacitance ratio of at most 1.716 against 1.74 needed at the locked corners, and about 1.98 at the passive extremes against the opposite temperature.
     - serious
     - Identical 5 um MIM units everywhere, typical point at code 12 (0.94 of mid-scale), GBW near 200 MHz at typical. The crossings of passives against temperature are run outside CI.
     - trim bench in ``signoff run`` on the extracted loop: f0 after trim -2.06% at ss_cold (code 0, the end of the range), +0.44% at ff_hot (code 30). The crossings are recorded in ``doc/crossings.rst``.
   * - 5
     - Plain successive approximation can end a whole step from the best code.
     - minor
     - The search compares its final code with the next code up.
     - ``test_search_finds_the_nearest_code`` (best code below and above the midpoint), ``test_search_on_a_table_with_a_known_best_code``, ``test_search_at_the_ends_of_the_range``; trim bench.
   * - 6
     - The long record would read Q from the -3 dB bandwidth, which shows a clean peak for an unstable conventional loop.
     - serious (for the record)
     - Pole Q comes from the poles, and right-half-plane poles are reported as such.
     - ``novif/poles.py`` fits the poles of the complex response. ``tests/test_poles.py`` gives it a known unstable second-order response, whose -3 dB reading is +16 against a pole Q of -16. The long record (``make record``) reads every point this way, and the conventional loop of the transistors reads -7.88 from its poles and +7.88 from its -3 dB bandwidth.
   * - 7
     - A3's GBW counts twice in Q, so a 5% error on A3 moves Q by about 4.5%.
     - minor
     - A3 sits in the middle of the op-amp row in the layout.
     - q_mismatch row with 30 samples in ``signoff run``: Q from 13.33 to 14.89 on the extracted loop, with A3 drawn between A1 and A2.
   * - 8
     - The Q budget at typical was optimistic, with switch loss and the zero's lead to be bought back by A0 and GBW.
     - serious
     - A0 of at least 70 dB in circuit and GBW near 200 MHz. ``make opamp`` measures 70.9 dB and 211 MHz at tt in A3's load. The first full runs showed that Q lands high, not low, and that cause is recorded in the failure record.
     - q_typ row in ``signoff run``: 14.16 at tt on the extracted loop.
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
     - README results table. signoff/novif.toml gives novif_loop its layout, so every bench simulates the extracted loop, and signoff's netlist column reads "schematic" because novif_bias and novif_vref are not drawn.

Review of the first netlist
---------------------------

The first transistor netlist was read device by device and its benches were rerun. Each finding below is carried forward with its repair and the run that now covers it. Figures are from the extracted loop (``signoff/novif.toml`` takes the drawn loop) unless they are marked as schematic, and every record named is described under "Records outside CI" in the README.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 28 30

   * - #
     - Failing case
     - Severity
     - Repair
     - Covered by
   * - N1
     - An off trim plate floats at 0.16 to 0.23 V, set by leakage, and the ac bench's operating point converges only by source stepping.
     - serious
     - Each off plate is tied to the top of its own bank by a minimum lvt device on the inverted bit, which the trim buffers now also drive.
     - Every off plate sits within 5 mV of its bank's top in the operating point. ``make tone800`` (``doc/records/tone800.rst``) gives THD and the lowest and highest plate voltage at 800 mVpp output. The operating points converge by gmin stepping, not directly, and stb at ff_hot falls back on a transient for 4 of 16 points at code 31. That part is unmet and listed in ``signoff/pending`` (operating-point), with four attempts in the failure record.
   * - N2
     - The op-amps' unity-gain frequency spreads by 12% (sigma), and Q over 30 samples spans 12.47 to 16.76.
     - serious
     - Each op-amp's current copy is built from matched units: the bias block's output for it is four 20 um x 4 um pfet units at 40 uA, and every device on the op-amp's nb (diode, tail, sink, cascode replica) is built from one 10 um x 2 um nfet unit, drawn as one common-centroid row with end dummies.
     - q_mismatch in ``signoff run``: Q over 30 samples at tt from 13.33 to 14.89 on the extracted loop, against 12.47 to 16.76 on the first netlist. In a development run of the opamp bench over 30 samples with the beta multiplier's mismatch removed (not kept as a record), each op-amp's current spread by 1.0% (sigma), against 3.2% before.
   * - N3
     - Q follows the trim code by about 0.05 per code, from 12.72 at ss_cold (code 0) to 15.24 at ff_hot (code 30).
     - serious
     - R_3 returns to r3n, and three legs switched by bits 4, 3 and 2 add conductance from s3 to r3n as the code rises, so the balance 1/beta3 = 1/beta1 + 1/beta2 holds at every code.
     - ``make codes`` (``doc/records/codes.rst``): Q 14.12, 14.16 and 14.22 at codes 0, 12 and 31 at tt. q_corners in ``signoff run``: Q after trim 14.16, 13.41 and 15.00 at tt, ss_cold and ff_hot.
   * - N4
     - The wake-up time depends on the phase of the tone at the enable edge (0.4 us at ff_hot).
     - minor
     - The wake bench runs four tone phases 90 degrees apart and reports the worst.
     - wake_time row in ``signoff run``: 3.0, 2.8 and 3.2 us at tt, ss_cold and ff_hot, each the worst of four phases.
   * - N5
     - No bench measures the op-amp's zero, second pole and Rz pole against 1.0, 2.5 and 8 GBW.
     - minor
     - Comes with the model's op-amp fit.
     - model bench in ``signoff run`` at every corner prints zero_gbw, p2_gbw, rz_gbw and qp2. At tt the zero sits at 0.68 GBW, and the second pole and the Rz pole form a complex pair at 3.4 GBW with a Q of 0.69, where the plan put real poles at 2.5 and 8 GBW.
   * - N6
     - A second DC state with vcm at 0.22 V and every op-amp off, because R_3 draws up to 36 uA from vcm once A3 is off. The start-up pull-up (0.42 um x 20 um) has a negative Pclm.
     - serious
     - R_3 and its legs return to r3n, which a 10 pF MIM (C_3) holds at AC ground and which carries no DC current. The pull-up is two 0.42 um x 10 um devices in series.
     - ``make mc CORNER=ss`` and ``CORNER=ff`` (``doc/records/mc_ss_cold.rst``, ``doc/records/mc_ff_hot.rst``): every one of 30 samples trims, f0 4.858 to 4.953 MHz and 5.0 MHz ± 0.7% respectively. ``make ramp`` (``doc/records/ramp.rst``): supply ramps of 1 us and 100 us with en high at three corners. ``make startup`` (``doc/records/startup.rst``): 30 samples at ss_cold. Every deck of these records runs in plain ngspice with model checks on.
   * - P1
     - The target for N2 was set on the opamp bench, whose spread includes the beta multiplier's own mismatch, which all three op-amps share.
     - serious
     - The target is the match of each op-amp's copy against the other two, judged by q_mismatch.
     - As N2.
   * - P2
     - A model without the summing-node capacitance misses Q by about -12.5%.
     - serious
     - Comes with the model.
     - The model carries cs1, cs2 and cs3 at the trim code, from the bank driven from its summing side, the op-amp's input capacitance and the extracted wiring (model bench). model_q in ``signoff run``: -6.04, -6.68 and -5.80% at tt, ss_cold and ff_hot. With cs1, cs2 and cs3 set to zero the same model reads Q 10.67 at tt, -25% (one run of the model deck on the parameters of the tt model bench).
   * - P3
     - Complementary dummy switches or padded summing nodes fail noise, and a switched conductance adds capacitance on s3.
     - serious
     - The switched legs are 0.35 um res_high_po with their switches on the s3 end, so an off leg hangs from AC ground and leaves only a junction on s3.
     - noise_typ in ``signoff run``: 38.4 nV/rtHz. pm_loop: 51.7 degrees at ff_hot on the extracted loop.
   * - P4
     - Four of the five first crossing corners lay outside the trim range.
     - minor
     - The crossings are the five corners of crossings/novif.toml.
     - ``make crossings`` (``doc/crossings.rst``).
   * - P5
     - The analog configuration listed too few cells for LVS.
     - minor
     - ``signoff/novif_loop.toml`` lists novif_opamp, novif_trim, novif_bias and novif_vref with ``layout = ""``.
     - lvs in ``signoff run signoff/novif_loop.toml``: match.
   * - P6
     - Kind analog has a faults group.
     - minor
     - The layout fault lives in both configurations.
     - The Rz strap is caught by lvs in ``signoff/novif_loop.toml`` and by q_typ in ``signoff/novif.toml``, and the conventional return by tone_typ there.
   * - P7
     - C_a and C_f had their metal3 bottom plates on s3.
     - minor
     - Their bottom plates are on lp and x3f.
     - LVS of the drawn loop, which compares the plates of each MIM in order.
   * - P8
     - A tie of the off plates to vss would step the output by about 0.2 V when bit 4 turns on at code 12.
     - minor
     - The ties go to the top of their own bank.
     - ``make codestep`` (``doc/records/codestep.rst``): the largest excursion of out when bit 4 turns on at code 12.

Review of the switched return of R_3
------------------------------------

The change that returns R_3 through C_3 and switches its legs with the code was given, with the specification and the plan, to one reviewer who had no part in it, with the task of breaking it with concrete failing cases. The reviewer ran schematic benches in a copy of the project. No serious fault in the network was found.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 54

   * - #
     - Finding
     - Severity
     - Outcome
   * - R1
     - Figures quoted for the change had been taken before the bias match and did not match the netlist under review (Q 13.41, 13.60 and 13.60 at codes 0, 12 and 31 with R_3 at 126 um).
     - serious for the record
     - Every figure in the README and the records was rerun on the netlist that landed, and each names its run.
   * - R2
     - The 1 um leg switches are in subthreshold at ss_cold (about 38 kOhm against 2.1 kOhm at ff_hot), so Q at ss_cold fell from 13.53 at code 0 to 13.40 at code 31.
     - minor
     - The switches are 4 um wide in two fingers (see the failure record).
   * - R3
     - The comment on C_3 claimed under 10 degrees of phase at 3.8 MHz, where code 31 gives 10.5 degrees. C_3 lowers Q after trim by 0.09 to 0.21 against a return to vcm.
     - minor
     - The comment was corrected. The model must carry C_3 and R_3 at the trim code.
   * - R4
     - The wake bench starts from the power-down operating point, where r3n already sits near vcm, so the kick from a discharged C_3 is never exercised. Held at 0 V until enable, r3n follows s3 with about 0.4 us at ss_cold and the wake-up time stays at 3.4 to 3.8 us.
     - minor
     - Recorded here. The wake row keeps its bench.
   * - R5
     - C_3 adds about 4,900 um2 of MIM, and the legs' poly fringe (about 12 fF on s3 at code 31) is in neither the model nor Magic's extraction.
     - minor
     - The margin of the integrator-inverter loop is budgeted with that loss (see the README).

Checked and found sound by the reviewer: r3n carries no DC current and 30 mismatch samples at ss_cold all trim; a 1 us supply ramp reaches the normal state; noise stays at 37.6 to 38.5 nV/rtHz over the codes; pm_loop is the same with the legs forced off; the code-change charge of the leg switches is about 1 mV at x3; the switches belong on the s3 end rather than the vcm side.

Review of the model
-------------------

The model departs from the plan in three ways: its op-amp carries a zero, a pole pair that may be complex and a pole-zero doublet besides A0, GBW and rout, the summing-node capacitance is assembled from the bank, the op-amp inputs and the extracted wiring, and the model trims the code before the transistor filter runs at it. That change, with the specification and the plan, was given to one reviewer who had no part in it, with the task of breaking it with concrete failing cases. The reviewer ran the model bench on copies and checked every figure against an independent numpy copy of the model, which reproduces its f0 and Q at all three corners. Figures are changes of Q at tt and code 12.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 54

   * - #
     - Finding
     - Severity
     - Outcome
   * - M1
     - The wiring between a summing node and another signal node (s1 to s2, lp and x3, s2 to out, lp and s3) was counted but left out of the model. Removing it from the extracted loop raises the transistors' Q by 2.9%, so the model read high by that much.
     - serious
     - The model has a capacitor for each of those seven pairs (cw_s1_s2 and so on), filled from the extraction. The few that are left, under 1 fF, go to the summing node's capacitance to ground.
   * - M2
     - A2 sums at its non-inverting input, which shows 122 fF at tt, but cs2 took the 84 fF of the inverting input. The model read 0.8% low.
     - serious
     - The op-amp bench measures both inputs, and cs2 takes the non-inverting one. With M1 and M2 the error moved from -4.16, -4.90 and -3.89% to -6.04, -6.68 and -5.80% at tt, ss_cold and ff_hot (model bench at each corner).
   * - M3
     - vcm is an ideal ground in the model, while about 50 fF of extracted wiring joins signal nets to the real vcm. Holding vcm with 1 uF lowers the transistors' Q by 1.55%.
     - serious
     - Not repaired. It is one of the four known terms that the remaining error of about -6% is made of.
   * - M4
     - The fit is made on the op-amp's schematic. A3 cut from the extracted loop has 5.4% less gain and 0.40 degrees more lag at 4.88 MHz, and schematic op-amps in the extracted loop lower its Q by 1.75%.
     - serious
     - Not repaired, because the drawn op-amp has no extracted cell of its own in the filter's configuration. It is the second known term.
   * - M5
     - R_3 and its legs come from the schematic. Drawn in 4, 5, 5 and 10 segments, each with its own head resistance, they give 19.48 kOhm at code 12 against 18.81 in the model, about 1% of Q.
     - minor
     - Not repaired, the third known term. The fourth is the extracted wiring on out and lp, which the model leaves out (about 0.8%).
   * - M6
     - The agreement of -4.2% rested on errors that cancel, and one fit stands for all three op-amps, so their relative mismatch is invisible to it. The highest Q of the mismatch record at ss_cold (14.36) is 11.2% above the model's figure there.
     - serious
     - With M1 and M2 repaired every known term has the same sign, and they add to about -5%, close to the -6% that remains. The model is a model of the nominal filter, and the mismatch records stay on transistors.
   * - M7
     - The planted Rz fault is caught only because the model cannot follow a right-half-plane zero. The fit with Rz shorted misses the phase by 1.93 degrees at 4.88 MHz while its rms misfit (0.060) passes, and with the measured response in place of the fit the model reads 15.44 against 16.52 (-6.5%).
     - serious
     - Kept as planted, because the fault it stands for is a model that lacks what the circuit does. The fit's limit stays at 0.1 rms, and ``signoff run`` catches the fault at every corner (-15.3 to -10.2% before M1 and M2).
   * - M8
     - The long record moves every op-amp frequency with GBW. Holding the zero instead gives Q 13.56 against 9.22 for the NOVIF loop at 30 MHz, and holding the doublet moves the conventional loop's change of sign from 339 to 351 MHz.
     - minor
     - The record says what it scales. The change of sign at about 340 MHz, against 280 MHz from the first-order law, comes mostly from the summing-node capacitance (310 MHz without it) and the output resistance (290 MHz with rout near zero as well), which the law leaves out.
   * - M9
     - The pole pair is complex, so the second pole and the Rz pole cannot be read against the plan's 2.5 and 8 GBW, and GBW (110 MHz at tt) is not the 0 dB crossing (214 MHz) that the op-amp table called the unity-gain frequency.
     - minor
     - The bench prints the pair's frequency and Q (qp2) beside the two multiples, and the README defines GBW once as A0 times the first pole.

Checked and found sound by the reviewer: the fit misses the phase at 5 MHz by 0.08 to 0.12 degrees, and A(s) behind rout holds in A1's heavier load; the model follows the R_3 leg steps (codes 11 and 15 give -4.44% and -3.94%); other supplies at ff_hot and ss_cold stay within 1% of the locked ones; the trim switches on s1 and s2 are neither counted twice nor missed; the leg switches on s3 are immaterial; the model's trim codes are those of the transistor trim bench, with f0 within 0.17%.

Review of the signed-off design, and of the plan beyond the specification
-------------------------------------------------------------------------

After the specification was signed off at three corners, the design was read as a design review would, and the revised plan was read again with linear models of the loop. The findings below are those that the range bit, the two new locked corners and the repair of A3's margin now cover. Figures are from ``signoff run`` at five corners on the extracted loop unless another run is named.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 28 30

   * - #
     - Failing case
     - Severity
     - Repair
     - Covered by
   * - R1
     - The trim range fell short of the passives' spread at two legal operating points: after trim f0 was -7.95% at ss, 1.62 V, 85 C with res and cap high, and +5.63% at ff, 1.98 V, -40 C with res and cap low.
     - serious
     - ss_hot and ff_cold are locked corners. Each bank has 38 fixed units, trim4 to trim0 of 16 to 1 units, and the range bit trim5 of 16 units, which gives 38 to 85 units. The trim search counts units from 0 to 47, sets the range bit from 16 units on, compares the result with the next count up and, where both ranges reach the count, with its twin in the low range.
     - f0_trimmed, q_corners and tone_corners at five corners in ``signoff run``. ss_hot trims to code 2 and ff_cold to code 57 (41 of 47 units), so both ends keep at least two steps. trim_span, trim_step and switch_loss on the bank bench over all 64 codes. ``tests/test_measure.py`` searches tables in both ranges, at both ends, and with the best code in the overlap, for a range bit heavier and lighter than bit 4.
   * - R2
     - At a fixed code f0 moves about +3% at -40 C and -3% at 85 C from 27 C, so a code found once cannot hold f0 within 3% over temperature.
     - serious
     - The code is found at the operating condition. The README and the datasheet state the drift in trim steps.
     - ``make drift`` (``doc/records/drift.rst``), read into the datasheet.
   * - R3
     - A3's own loop kept 48.2 degrees at ff_high_cold, 48.0 at fs_high_cold and 53.5 at ff_cold, against 55, with the poly Rz fixed while gm6 rises at cold.
     - serious
     - Rz is a shorter poly in parallel with an nfet on en and an lvt pfet on enb, which conduct most at cold and high supply and fade at ss and 1.62 V. A replica-biased pfet, a shorter poly, a larger Cc and a stronger output sink were tried first (failure record). R_3 was then set again for the range bit, which also lowers A3's feedback factor.
     - pm_a3 at code 0 at five corners in ``signoff run``; stb at ff_high_cold and fs_high_cold in ``make crossings``. pm_loop at code 63 at ff_hot is read by the same bench.
   * - U1
     - On a fresh clone ``make typ`` stopped on the missing GDS and then on the missing compiled model, and CI never saw it.
     - serious
     - Every target that simulates depends on the GDS and the compiled model, and the GDS is a file target of the layout script and the cells. ``.ci/run`` runs ``make typ`` on the clean checkout first, and stops if build/ already exists.
     - ``.ci/run``.
   * - U2
     - ``make typ`` ran the 30 mismatch samples of the ac bench.
     - minor
     - It runs ac and tone at tt with no samples.
     - ``.ci/run`` prints the time that ``make typ`` took.
   * - U3
     - The README named an extracted netlist that no target wrote.
     - minor
     - ``make extract`` writes ``build/extracted/novif_loop.spice``.
     - README.
   * - U4
     - Builds rewrote committed files in doc/.
     - minor
     - ``make gds`` writes its picture under build/gds, and only ``make picture``, the records, ``make plots`` and ``make datasheet`` write to doc/.
     - ``.ci/run`` fails when ``git status`` shows a change after ``make typ`` and ``make test``.
   * - U8
     - The stability bench set every bit to vdd times code / 31, and three files wrote the code three ways.
     - minor
     - ``benches/code.inc`` derives every bit from the code, and every deck and the fixture take the bits and their inverses from it. The stability bench steps the code with alterparam.
     - Every bench at the typical code in ``signoff run``; ``make codes`` at every code.
   * - Q1
     - A binary sixth bit of 32 units would load A1 and A2 with 26 more units at the top code and cost the integrator-inverter loop about 6.8 degrees at ff_hot.
     - serious
     - trim5 is a range bit of 16 units.
     - pm_loop at code 63 at five corners in ``signoff run``.
   * - Q2
     - Lowering Rz and raising Cc would cost the integrator-inverter loop a further 2.3 degrees, and the smaller fixed part costs A3 about 3 degrees at cold.
     - serious
     - Cc is kept, and the repair of R3 was judged on pm_a3 at code 0 and pm_loop at the top code together.
     - pm_a3 and pm_loop in ``signoff run``; stb at the crossings.
   * - Q4
     - Margins read above 50 MHz would miss the integrator-inverter loop's crossing at ss_hot.
     - serious
     - Margins are read above 20 MHz, twice the highest f0 of any code at a locked corner (about 9.8 MHz at ff_cold, code 0), and the bench prints each crossing's frequency and count.
     - stb at five corners in ``signoff run``.

The findings of these readings on the drawn blocks (L1, L2, L5, L6, L7 and U9) are carried forward under "Every block drawn" below. The others belong to the work that draws the whole IP and to the views that a user integrates, and are open: L3 (fill), L4 (vcm as a quiet net at the top level), L5 for the rings of the whole IP returned apart, U5 (plain ngspice decks), U6 (the model with the IP's pins), U7 (datasheet in min, typ and max), Q3 (every row on the extraction of the whole IP) and Q5 (the tuning mode's attenuator). L3, L4, L5 and Q3 are taken up under "The whole IP drawn" below.

Review of the range bit and the Rz network
------------------------------------------

The range bit with its trim search, and the Rz network that mends A3's margin, were given with the specification and the plan to one reviewer who had no part in them, with the task of breaking them with concrete failing cases. The reviewer ran the stb, ac and tone benches on the extracted loop in a copy of the project, at corners added in a scratch configuration, and the trim search on a model bank.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 28 30

   * - #
     - Failing case
     - Severity
     - Outcome
     - Covered by
   * - T1
     - A3's own loop keeps 53.01 degrees at code 0 at fs, 1.62 V, -40 C with res and cap high (crossing at 198.4 MHz), and 55.53 at 1.8 V. The triode devices fade at low supply, and the poly is longer than before (4.7 um against 3.5 um), so Rz there is about 34% higher than the old poly's. No locked corner or crossing of the plan holds fs at 1.62 V.
     - serious
     - Open. A gate drive that does not depend on vdd - Vsg6, or a shorter poly with less triode conductance, judged at code 0 and cold at 1.62, 1.8 and 1.98 V with the fs and ff models, and fs at 1.62 V and -40 C as a crossing.
     - ``signoff/pending`` (crossing-pm_a3-low-supply), with the reviewer's run.
   * - T2
     - Under mismatch pm_a3 falls below 55 even at tt: sample 4 of the stb bench gives 53.15 degrees (four samples span 53.15 to 65.87, nominal 62.66), and 44.70 at fs, 1.8 V, -40 C. The margin rows have no samples, so sign-off cannot see it. The cause was not isolated. In that sample A3's crossing rises to 224 MHz and pm_a1 falls too, which points to a shift of current or GBW more than to Rz alone.
     - serious
     - Open. The devices that move pm_a3 in that sample must be found, and the margin sized for mismatch.
     - ``signoff/pending`` (pm_a3-mismatch).
   * - T3
     - The trim search compared only the twin of its final code. On a model bank with the range bit 0.2 units light and bit 4 0.3 units heavy it returned code 38 (+0.42%) where code 21 gives +0.0004%.
     - minor
     - The search now compares the twins of both the count and the next count up.
     - ``test_search_compares_the_twins_of_both_counts`` in ``tests/test_measure.py``, which fails on the earlier search.

Checked and found sound by the reviewer (stb on the extracted loop at code 0 and 63): ff at 1.62 V and -40 C with res and cap high gives 61.75 degrees for A3 and 63.74 for the integrator-inverter loop; fs at 1.98 V and -40 C 60.86 and 60.66; sf at 1.98 V and -40 C 74.13 and 62.21; sf at 1.98 V and 85 C with res and cap low 69.45 and 52.59; the tone at tt keeps THD at 0.344%; 30 mismatch samples of the ac bench at fs, 1.62 V, -40 C give Q from 12.25 to 13.60. The reviewer did not run trim or wake at those corners, the 800 mVpp record, the power-down current, or the old Rz at the same corners and seeds.

Every block drawn
-----------------

Every block is now drawn by its own script on the kit module ``layout/sky130.py``, and every row of ``signoff run`` runs on the extracted loop, bias, reference and buffers; only the op-amp benches that run it alone (opamp, and the model's fit) take its schematic. Figures are from the ``signoff run`` of each configuration at commit e6f6771 and from the records named.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 28 30

   * - #
     - Failing case
     - Severity
     - Repair
     - Covered by
   * - L1
     - vdd and vss reached the three op-amps on single 0.4 um metal2 tracks with one via2 each, and the output stage's 1.2 mA ran in 0.26 um metal2.
     - serious
     - Each op-amp carries vdd and vss on 4 um metal3 columns, and the loop joins them to 5 um metal4 rails above the op-amp row with via3 arrays into every column. The output stage's rows leave on 0.8 um (sinks) and 1.2 um (driver and enable switch) metal2 tracks with a via on every strip.
     - ``make supplies`` at commit 6e8289d, before the whole IP was drawn (the record now covers the whole IP, below): each op-amp's vdd and vss at rest at tt on the loop extracted with wire resistance, vdd 1.7883, 1.7904 and 1.7909 V and vss 8.8, 7.2 and 6.5 mV at A1, A3 and A2 (within 2.6 and 2.3 mV of each other, against 10 mV). DRC and LVS of ``signoff/novif_loop.toml``.
   * - L2
     - 13 antenna violations on the tie gates of the inverted trim bits (16 on the redrawn loop, on t0b to t5b, up to a metal2 ratio of 1762 against 400).
     - serious
     - A 0.7 um diode on each inverted-bit bus at both sides of the array (12, in ``cells/novif_loop.spice`` too), and the tie gates taken to their buses on metal3.
     - ``make antenna`` in ``make test``: Magic's antennacheck on the flat GDS of every drawn block, failing on any violation; none now. ``test_every_inverted_bus_has_its_diodes`` in ``tests/test_layout_loop.py``; ``tests/test_antenna.py`` for the report reader; the pending row ``antenna`` says that this check stands in for signoff.
   * - L5
     - No guard ring anywhere, and the taps and shield lanes returned on one vss bus that carries the load dummies' signal current.
     - serious
     - A ptap ring around each op-amp, each switch column and the R_3 legs' switches, each switch ring returned on a metal3 stub of its own apart from the shield lanes; the bias, the reference and the buffer each inside a ring. The rings of the whole IP are for the top level.
     - DRC and LVS of ``signoff/novif_loop.toml``, ``signoff/novif_bias.toml`` and ``signoff/novif_vref.toml``; the rows of ``signoff run`` on the extracted blocks.
   * - L6
     - The resistor array was not common-centroid for its matched pairs.
     - minor
     - R_O1 and R_O2 at slots 5 and 19, R_a and R_f at 8 and 16, each pair about the centre at 12.
     - ``test_matched_pairs_sit_about_the_centre`` in ``tests/test_layout_loop.py``; LVS; q_mismatch in ``signoff run``.
   * - L7
     - One 1191-line layout script held the primitives, two routers, a schematic reader, the op-amp and the loop.
     - minor
     - ``layout/sky130.py`` (305 lines) holds the kit's layers and primitives; one script per block: novif_opamp (296), novif_loop (764), novif_bias (276), novif_vref (269), novif_buf (119), each from explicit device and track tables, with no router or schematic reader.
     - The drawn configurations; ``tests/test_layout_loop.py`` and ``tests/test_layout_bias.py`` hold each table against its schematic.
   * - U9
     - The enable buffer was typed out again in ``cells/novif.spice``, and the generated ``cells/novif_trim.spice`` had no make target or check.
     - minor
     - ``cells/novif_buf.spice`` holds the buffer, and ``cells/novif.spice`` takes it for enable and the six trim bits; ``make trim-cell`` writes the trim cell.
     - ``make trim-check`` in ``make test``, which fails when the committed cell differs from what its generator writes; LVS of novif_buf in ``signoff/novif_loop.toml``.


The whole IP drawn
------------------

The whole IP is now drawn: ``layout/novif_open.py`` places the loop, the bias, the reference and the buffers and draws the rails, the bias and vcm routes, the fill and the loop-break pins, and ``layout/novif.py`` joins the breaks, labels the ports and writes the LEF. Figures are from the ``signoff run`` of ``signoff/novif_top.toml`` and ``signoff/novif.toml`` and from the records named, each at the commit that it names.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 28 30

   * - #
     - Failing case
     - Severity
     - Repair
     - Covered by
   * - L3
     - The loop alone filled metal1 to metal4 to 2.8, 3.1, 9.9 and 4.3%, so a chip's fill would land in the strap gaps, lanes and channel beside the summing nodes, unextracted.
     - serious
     - The IP is a finished tile. Its fill is one 5 um pillar cell (substrate tap, li and metal1 to metal4), tied to vss through the substrate and placed on a 7 um grid in six open regions wherever it keeps 1.5 um from every drawn shape and 2.5 um from every well. No region reaches the loop's blocks, its channel, the right channel or the 6 um beside in, lp and out, so the fill keeps off s1, s2, s3, vcm and their straps. The top cell's density is 14.2% (li) and 16.2, 17.3, 25.7 and 22.3% (metal1 to metal4), from KLayout on ``build/gds/novif.gds`` at commit b950d60, as the kit's density deck in ``signoff/novif_top.toml`` reads it in CI at commit 1b07396. The tile carries no waffle-drop layer, because Magic's extraction drops the wiring capacitance under one (failure record), so the datasheet asks that the chip's fill generator be kept off the IP's area.
     - density = true on novif in ``signoff/novif_top.toml`` (the kit's density deck, an upper bound of 60%, which passes); the fill is in the extraction that both configurations simulate. Open: no lower bound on density is checked, the tile is under the 35% that chip-level windows ask (pending row ``density-floor``), and chip fill is blocked only by the datasheet's note.
   * - L4
     - vcm ran in the loop's channel between out and lp, and with vcm held by its 20 pF Q rose from 13.94 to 14.15 at tt.
     - serious
     - vcm runs in the channel between two vss tracks, continues on that track between them to the reference's pin, and branches to the bottom edge between a vss line and the vss rail. The four bias currents run on metal2 under the rails, each between two vss tracks, and ib4 between two vss lines down to the reference. None runs beside out, lp or a trim line.
     - ``make vcm`` (``doc/records/vcm.rst``): Q at tt at the typical code on the whole extraction with vcm held by the reference against vcm ideal, within 0.5%.
   * - L5
     - No ring was returned apart at the top level.
     - serious
     - Each block keeps its own ring, and each returns to the vss rail on its own strap: the loop through its op-amps' vss columns and the switch columns' stubs, the bias on a 4 um metal4 strap from its ring's top side, each buffer through the row's vss line or its own riser, and the reference through its vss pin. The shields of vcm and the bias currents tie to the rail and to the bundle's vss tracks, not to a block's ring.
     - DRC and LVS of ``signoff/novif_top.toml``; ``check_landings`` in ``layout/novif_open.py``, which holds each route's landing on a block, the supply landings on the bias and the buffers among them, to that block's labelled net as drawn.
   * - Q3
     - The rows simulated the leaf extractions joined by a schematic, so no row saw the top-level wiring or the fill.
     - serious
     - novif_open is drawn whole, with its loop breaks as labelled pins, takes its layout key in ``signoff/novif.toml``, and novif joins the breaks. signoff does not measure the 14 locked rows that name novif_loop or novif_vref on that flat extraction ("the row is about novif_loop, and bench ac holds only novif_open"), so each has a twin with its figure, limits, corners and samples on novif_open, which signoff judges, and the 13 gating ones are pending until the locked rows name novif_open.
     - every row of ``signoff run signoff/novif.toml`` on the whole extraction (the twins); ``tests/test_signoff_rows.py``, which holds each twin equal to its locked row; wake_time on the IP at five corners in ``signoff/novif_top.toml``; the supply record of the whole IP with wire resistance (``make supplies`` at commit 2b70c7c): vdd 1.7897, 1.7917 and 1.7896 V and vss 7.0, 5.8 and 7.0 mV at A1, A3 and A2, the follower at 1.7965 V and 3.65 mV, with vdd and vss fed at the middle of the rails.

Review of the whole IP
~~~~~~~~~~~~~~~~~~~~~~

A reviewer who had not worked on the drawing read the specification, the plan and the change at commits cd187eb and 5d1838f, ran the layout scripts, the extraction and one wake run at tt, and tried to break it. The findings and what was done:

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 28 30

   * - #
     - Failing case
     - Severity
     - Repair
     - Covered by
   * - W1
     - Density 17.0, 18.2, 26.5 and 23.1% on metal1 to metal4, 81 of 126 windows of 100 um under 20% on metal1; the density deck bounds density from above only; no fill-block layer, so chip fill could land on about 1000 to 1500 um2 per layer within 1.5 um of s1 and s2.
     - serious
     - Waffle-drop layers were drawn and taken off again, because Magic's DRC and extraction fail under them (failure record). The datasheet asks that chip fill be kept off the IP. The density is unchanged.
     - Open: pending row ``density-floor``.
   * - W2
     - The LEF obstructed li1 to metal4 only, so a chip's metal5 could cross full metal4 plates on vcm (9892 um2), the divider's filter (4924 um2), r3n (4846 um2) and s3 (2 x 233 um2); 32 fF on s3 would take pm_loop at ff_hot from 48.5 to about 42 degrees (estimate).
     - serious
     - The LEF obstructs via4 and metal5 over the whole block.
     - The LEF check of ``signoff/novif_top.toml``.
   * - W3
     - With the blocks joined by the schematic in ``signoff/novif.toml``, only wake_time judged the whole IP in CI, and the pending row's 'tool:' reason blamed signoff for a conflict between the locked rows and the plan.
     - serious
     - The reviewer's option (b): novif_open's layout key in ``signoff/novif.toml``, a twin on novif_open for each hidden locked row, and the locked rows pending with a plain reason.
     - Q3 above.
   * - W4
     - ``make whole`` judged the locked rows in the project's own code and ignored a row's corners (idd_typ read at ff_hot).
     - serious
     - ``make whole``, its record and its configuration are gone; signoff judges the twins.
     - Q3 above.
   * - W5
     - The vcm record was not committed, ran at tt only, and cannot single out the top level (the top level adds under 0.15 fF of vcm coupling to out, lp and x3).
     - minor
     - The record is committed from a run on a clean commit and names it. It stays at tt at the typical code; the other corners were not run.
     - ``make vcm`` (``doc/records/vcm.rst``).
   * - W6
     - en and trim5 to trim0 end on a 0.45 um2 gate with no antenna data in the LEF.
     - minor
     - Each of those pins carries ANTENNAGATEAREA 0.45 in the LEF, so the chip's flow can add a diode. No diode is drawn inside the IP.
     - The LEF check of ``signoff/novif_top.toml``; ``make antenna`` on the IP's own wiring.
   * - W7
     - vdd and vss were pinned on a 2 x 5 um stub at the left edge, about 1.5 Ohm per rail from the loop (estimate), and the LEF obstructed the rails.
     - minor
     - vdd and vss are pinned along their whole rails, so a chip's grid can strap them anywhere along the top.
     - The LEF check; ``make supplies`` (``doc/records/supplies.rst``), which feeds the rails at the IP's labels.
   * - W8
     - The fill has no metal path to vss, while the extraction takes it as ideal vss; in, lp and out each gained about 22 fF to it.
     - minor
     - The fill regions stop 6 um short of in, lp and out. The pillars still reach vss through the substrate alone.
     - The extraction of both configurations; open for a metal tie.
   * - W9
     - ``check_landings`` left out the bias ring's and the buffers' supply landings.
     - minor
     - It checks them, each on its block's labelled vdd or vss.
     - ``layout/novif_open.py``, which stops before it draws when a landing misses.
   * - W10
     - The datasheet still listed the whole IP as not drawn, and two documents cited a record that did not exist.
     - minor
     - The datasheet is written again from the run on the whole extraction, and no document cites the removed record.
     - ``make datasheet``.
   * - S1
     - Q at typical on the schematic read 12.2, under 13, with no wire loads (commit 06c9a55).
     - minor
     - Schematic simulations include ``benches/wireload.inc``, the drawn loop's wiring.
     - ``signoff/novif_schematic.toml``; ``make wireload-check``.

Checked and found sound by the reviewer: the top level adds at most 0.3 fF from s1, s2 and s3 to x3 and 0.14 fF from vcm to out, lp and x3, and nothing from s1, s2, s3 or vcm to in, the trim lines or en; no pillar lies within 5 um of s1 or of any part of vcm; the straps join each break as the schematic does, vcm_strap_missing is caught by LVS, and every pin is reachable from the block's edge. The reviewer did not simulate ac, stb or noise, the vcm record at other corners, or IR drop and electromigration.
