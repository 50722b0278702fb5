# NOVIF

NOVIF is the 5 MHz intermediate-frequency channel filter of a duty-cycled low-IF receiver on SKY130. It is a single-ended Tow-Thomas bandpass biquad with f0 = 5 MHz, Q = 14 and a gain of 14 (22.9 dB) at f0, taken from the open-circuit voltage of a 1 kOhm source. Åkerberg-Mossberg compensation puts the inverting amplifier A3 inside the feedback path of the lossless integrator A2, so the lag of A3 becomes a lead that cancels the excess phase of the loop to first order. The cancellation tracks the unity-gain frequency of the op-amps over process and temperature, so Q holds without predistortion of R_Q. It rests on matched amplifiers, so all three are one cell under equal loads.

```
               R_Q = 14 x 10k
             +-----/\/\/\------+
             |      C1         |
             +------||---------+
             |                 |
 in --R_K ---+-- s1 --(- A1)---+-- out --R_O2--+-- s2 --(+ A2)---+-- lp --R_a||C_a--+-- s3 --(- A3)---+-- x3
  (9k + 1k   |     vcm --(+)                   |    vcm --(-)     |                   |    vcm --(+)     |
   source)   |                                 |                  |                   +--R_f||C_f--------+
             +--------------R_O1---------------|------------------+                   +--R_3--C_3-- vss  |
                                               +-------------------- C2 ---------------------------------+

 novif_bias: beta multiplier, 10 uA --> ib1, ib2, ib3 (40 uA each, op-amps), ib4 (10 uA, follower)
 novif_vref: divider, RC filter, follower, 20 pF --> vcm
 en --> enable buffer --> every power-down switch
 trim5..trim0 --> buffers --> C1, C2 and the two load dummies
```

A1 is the lossy inverting integrator and gives the bandpass output. A2 sums at its non-inverting input and closes the resonator through R_O1. A3 inverts lp and drives only C2. C1 and C2 are identical banks of 5 um MIM units with their switches on the summing-node side: 38 fixed units, trim4 to trim0 of 16 to 1 units, and trim5, a range bit of 16 units, so each bank spans 38 to 85 units in steps of one unit. The plate of a bit that is switched off is tied to the top of its own bank by a small device on the inverted bit, so no plate floats. A1 and A2 each drive a third and fourth bank on the same code, so that every op-amp sees the same load as A3.

R_3 raises the noise gain of A3 by what the trim switches, the plate tracks and the op-amp inputs add on s1 and s2 (1/beta3 = 1/beta1 + 1/beta2), which keeps the compensation balanced. That capacitance grows with the code, so four legs switched by bits 5 to 2 add conductance beside R_3. R_3 and its legs return to r3n, which a 10 pF MIM (C_3) holds at AC ground, so no DC current is drawn from vcm even when A3 is off. Each op-amp copies its currents from its own 40 uA output of the bias block, and every device in that copy is built from one matched unit, because Q follows the match of the three op-amps' unity-gain frequencies. Every resistor is res_high_po and every designed capacitor is cap_mim_m3_1. NOVIF has no digital logic, because enable and trim are buffered by transistor-level inverters in the schematic, so there is no RTL, no logic flow and no logic bench.

## Results

The figures below come from `signoff run signoff/novif.toml` at commit 65266a5, the run that the datasheet is written from, and CI's run of the same command at commit 0b314c1 gave the same figures (`make test` and CI repeat it), at the five locked corners: tt (1.8 V, 27 C), ss_cold (1.62 V, -40 C, res and cap high), ff_hot (1.98 V, 85 C, res and cap low), ss_hot (1.62 V, 85 C, res and cap high) and ff_cold (1.98 V, -40 C, res and cap low). Every bench simulates the extracted resonator loop (`build/extracted/novif_loop.spice` from `make extract`, the drawn loop) with the bias block, the reference and the enable and trim buffers on their schematics. signoff reports each row as "met on the schematic" for that reason, because novif_bias and novif_vref have no layout. The trim and wake benches search the code at each corner, the model bench compares at the code that the model trims to, and the other benches run at the typical code 34 (the range bit and trim1, 18 units). Both configurations end `SIGNOFF PASS`, and the items that the project still holds open are listed in `signoff/pending`.

| Row | Limit | tt | ss_cold | ff_hot | ss_hot | ff_cold |
|---|---|---|---|---|---|---|
| Trim code (units above the fixed part) | | 33 (17) | 5 (5) | 52 (36) | 2 (2) | 57 (41) |
| f0 before trim, at code 34 (MHz) | | 4.947 | 3.909 | 6.466 | 3.674 | 6.892 |
| f0 after trim (MHz) | 4.85 to 5.15 | 5.031 | 4.972 | 4.999 | 4.993 | 5.010 |
| f0 error before / after trim (%) | | -1.05 / +0.61 | -21.8 / -0.56 | +29.3 / -0.01 | -26.5 / -0.14 | +37.8 / +0.20 |
| Q after trim | 11.5 to 17 | 13.92 | 13.50 | 14.78 | 13.58 | 14.70 |
| Q at typical | 13 to 15 | 14.01 | | | | |
| Q over 30 mismatch samples | 11.5 to 17 | 13.29 to 14.60 | | | | |
| Gain of the 5 MHz tone (dB) | 21.9 to 23.9 | 22.44 | | | | |
| Gain after trim and wake-up (dB) | 19.5 to 25 | 22.61 | 22.47 | 23.19 | 22.75 | 23.10 |
| Wake-up to within 1 dB, worst of four tone phases (us) | at most 10 | 2.8 | 3.0 | 3.2 | 3.2 | 2.8 |
| Bias current after a 0 V ramp (uA) | at least 4 | 9.99 | 7.31 | 13.46 | 9.26 | 10.87 |
| Phase margin, A1 (deg) | at least 55 | 85.7 | 91.8 | 79.6 | 88.2 | 83.6 |
| Phase margin, A3 own loop, code 0 (deg) | at least 55 | 62.7 | 71.2 | 72.5 | 62.3 | 66.4 |
| Phase margin, integrator-inverter loop, code 63 (deg) | at least 45 | 58.0 | 62.2 | 48.6 | 61.1 | 54.2 |
| Phase margin, follower (deg) | at least 55 | 88.2 | 88.4 | 88.0 | 88.6 | 87.8 |
| Supply current (mA) | at most 7 | 4.55 | | | | |
| Power-down current (uA) | at most 2 | | | 1.15 | | |
| Input-referred noise at 5 MHz (nV/rtHz) | at most 40 | 39.06 | | | | |
| THD at 400 mVpp (%, stretch) | below 1 | 0.34 | | | | |
| Trim span (%), schematic bank | at least 25 | 38.21 | 38.21 | 38.21 | 38.21 | 38.21 |
| Largest trim step (%), schematic bank | at most 1.7 | 1.626 | 1.626 | 1.626 | 1.626 | 1.626 |
| Largest w0 Ron C of a bit (mrad), schematic bank | at most 5 | | 3.85 | | | |
| Model Q against the extracted loop at the code that the model trims to (%) | -10 to 10 | -6.61 | -6.59 | -5.85 | -7.29 | -5.34 |

At every corner the trim keeps at least two units to spare at each end of the range: ss_hot ends on 2 units and ff_cold on 41 of 47. The bank rows come from the bank bench, which drives one schematic bank from an ideal virtual ground over all 64 codes, because the bank is drawn only as part of the loop. It orders the codes by units (codes 0 to 15, then 32 to 63), so the step from 15 to 16 units is the step from code 15 to code 32. Each margin is the smaller of the two ends of the trim range (codes 0 and 63). The three op-amps' margins are read at the last falling 0 dB crossing above 20 MHz, which is twice the highest f0 of any code at a locked corner (9.80 MHz at ff_cold, code 0, from `signoff sim signoff/novif.toml ac --corner ff_cold --samples 0 --at code=0` at commit 0b314c1, extracted loop). A3's own loop is least at code 0 and the integrator-inverter loop at code 63 at every corner, and the integrator-inverter loop crosses at 35.5 MHz at ss_hot, its lowest (stb in CI's `signoff run signoff/novif.toml` at commit 0b314c1). Every return ratio that encloses the resonator also crosses 0 dB near f0, which is why the lower crossings are skipped. The follower's loop does not enclose the resonator and crosses 0 dB once, at 0.35 to 0.69 MHz over the five corners (stb in `signoff run signoff/novif.toml` at commit 2e8e188, in CI), where its margin is read. The figures that are still missing, and the parts not built yet, are listed in `signoff/pending`, which CI prints.

### Drift over temperature

At a fixed code f0 follows the resistors' temperature coefficient, so you must find the code at the operating temperature. At the typical code at tt (`make drift` at commit 173fae7, extracted loop), f0 is 5.096, 4.947 and 4.787 MHz at -40, 27 and 85 C and 1.8 V, which is +3.00% and -3.25% from 27 C, or +1.8 and -1.9 trim steps of 1.68% (the step from code 34 to code 35 in `make codes`). That is about one step for every 30 to 38 K. Over the supply at 27 C, f0 moves by -0.36% at 1.62 V and +0.29% at 1.98 V, less than a quarter of a step. The datasheet gives the same table.

### Records outside CI

Longer runs are make targets. Each writes a record under `doc/records/` (or `doc/crossings.rst`) that names the command and the commit that made it, and every deck of each run is rerun in plain ngspice with the model checks that signoff turns off. All of them simulate the extracted loop.

| Target | Record | What it shows |
|---|---|---|
| `make mc CORNER=ss_hot` | `doc/records/mc_ss_hot.rst` | 30 samples after trim at ss_hot, every one at code 2 (2 units to spare): f0 4.957 to 5.015 MHz, Q 12.75 to 14.33 |
| `make mc CORNER=ff_cold` | `doc/records/mc_ff_cold.rst` | 30 samples after trim at ff_cold, every one at code 57 (41 of 47 units): f0 4.980 to 5.027 MHz, Q 14.07 to 15.24 |
| `make codes` | `doc/records/codes.rst` | Q at every code at tt: 14.00, 14.01 and 13.99 at codes 0, 34 and 63, within 0.15% of the typical code; over all 64 codes 13.77 to 14.96, highest in the low range, where f0 is highest and bits 1 and 0, which have no leg of R_3, raise Q by up to 0.3 within each group of four codes |
| `make drift` | `doc/records/drift.rst` | f0 at the typical code at tt over -40, 27 and 85 C and over 1.62, 1.8 and 1.98 V (below) |
| `make codestep` | `doc/records/codestep.rst` | the range bit turned on at 5 us, from code 2 to the typical code 34, with the input at rest: out moves by at most 78.4 mV, and by at most 0.29 mV from 5 us after the change |
| `make crossings` | `doc/crossings.rst` | the four crossing corners: every bench meets its row (below) |
| `make mc CORNER=tt`, `ss_cold`, `ff_hot` | `doc/records/mc_tt.rst`, `mc_ss_cold.rst`, `mc_ff_hot.rst` | 30 samples after trim, made before the range bit and the Rz network (at tt f0 4.963 to 5.038 MHz and Q 13.33 to 15.00) |
| `make tone800` | `doc/records/tone800.rst` | a 5 MHz tone at 783 mVpp output, made before the range bit: THD 0.64%, every trim plate between -0.06 mV and 1.24 V, so no junction is forward-biased |
| `make ramp` | `doc/records/ramp.rst` | supply ramps of 1 us and 100 us with en high at three corners, made before the range bit: vcm within 1.9 mV and out within 2.6 mV of half the supply |
| `make startup` | `doc/records/startup.rst` | bias current after a 0 V ramp over 30 samples at ss_cold: 6.03 to 7.72 uA (at least 4); the bias block has not changed since |

The records made before the range bit and the Rz network name their own commits and were not rerun for this design, because their runs take longer than the rest together. They hold the design as it was, 44 fixed units and a 5-bit trim.

At the crossings (`make crossings`, at commit 7303c6f), trim reaches 5 MHz within 1.1% at all four: codes 52, 53, 4 and 5 at ff_hot_low, ss_low_hot, ff_high_cold and fs_high_cold, with Q 14.73, 14.59, 13.62 and 13.88, and the tone after wake-up reads 22.3 to 23.0 dB within 3.2 us. A3's own loop keeps 77.1, 72.2, 67.5 and 60.9 degrees there at code 0, and the integrator-inverter loop 49.0, 51.6, 61.2 and 60.7 degrees at code 63. The reference starts at 7.9 uA or more. A review of the Rz network found A3's own loop at 53.0 degrees at fs, 1.62 V, -40 C, a corner outside the plan's table, and at 53.2 degrees at tt in one of four mismatch samples of the stb bench. Both are listed in `signoff/pending`.

The op-amp, in the load of A3 (5 kOhm and 3.5 pF) and biased from `novif_bias`, gives these figures on its schematic in `make opamp` (at commit 173fae7):

| Figure | tt | ss_cold | ff_hot | ss_hot | ff_cold |
|---|---|---|---|---|---|
| A0 (dB) | 71.1 | 71.2 | 69.5 | 69.5 | 72.6 |
| Unity-gain frequency, the 0 dB crossing (MHz) | 213 | 188 | 203 | 173 | 262 |
| Margin as a follower (deg) | 68.8 | 80.7 | 67.4 | 73.5 | 66.8 |
| Lag beyond 90 degrees at 5 MHz (deg) | -0.09 | -0.91 | 0.56 | -1.03 | 0.59 |
| Supply current (mA) | 1.46 | 1.06 | 1.97 | 1.34 | 1.61 |

The nulling resistor of each op-amp is a 4.7 um poly resistor in parallel with an nfet on en and an lvt pfet on enb, both in triode. They conduct most at cold and high supply, where the op-amp's 0 dB crossing rises onto the pair of its second pole and the Rz pole, and fade at ss and 1.62 V, so Rz falls where A3's own loop needs it and stays near 1.08 kOhm at tt (1.081 kOhm in one ac run of the three devices alone, held at the 0.948 V that x1 sits at in the op-amp bench at tt, at commit 2e8e188; the deck is not committed), where the integrator-inverter loop needs the zero's lead. The attempts that led to it are in the failure record.

The zero, the second pole and the Rz pole come from the model's fit of the same bench (see Model below).

![Response after trim at the three corners](doc/trimmed_response.png)

![Return ratio of the integrator-inverter loop](doc/loop_return_ratio.png)

![Tone envelope after en rises at the three corners](doc/wake_envelope.png)

The three plots are drawn by `doc/plot.py` from the trim, wake and stb benches of `signoff run signoff/novif.toml` on the extracted loop (`make datasheet`, or `make plots` from runs of their own), and each title names its netlist and command.

[The datasheet](doc/datasheet.md) gathers the pins, the corners, every figure of the sign-off run with its netlist and margin, the mismatch records, the op-amp fit of the model and what is still open. `make datasheet` rebuilds it from the last `signoff run signoff/novif.toml`, and runs that first if `build/signoff/novif` holds none.

## Drawn loop

`layout/novif_loop.py` draws novif_loop with klayout.db from the kit's layers. `make gds` writes `build/gds/novif_loop.gds`, `build/gds/novif_opamp.gds` and their picture, `make picture` copies the picture below into `doc/`, and `make core` then runs `signoff run signoff/novif_loop.toml`, which checks the loop against the kit's KLayout deck and Magic's full rules, matches it in netgen, extracts it with Magic (capacitance only) and simulates the ac bench on it.

![The drawn loop](doc/novif_loop.png)

The three op-amps sit in a row at the top in one orientation, A1, A3 and A2 from the left, so that A3 is in the middle. Each op-amp draws its current copies (bias diode, tail, output sink and cascode replica sink) from one 10 um x 2 um unit on a common-centroid grid of finger pairs, with the diode in the middle and a dummy finger at both ends of every row. The four trimmed banks form one array of 5 um MIM units with a ring of dummy units, each bank in four rows of 23 units (85 units and 7 spares). C1 and C2 take the middle rows in the order C1 C2 C2 C1 C2 C1 C1 C2, the load dummies take the rows above and below, and every bit's units lie symmetrically about the middle column. The summing-node straps run in their own gaps between rows, and every bit's plate track has a vss lane on both sides, because capacitance from a summing node or a plate to the bank's top lies across C1 or C2 (see the failure record). The 1.41 um resistors are one interleaved array with a dummy at each end, and the R_3 legs are a 0.35 um array with their switches on the s3 side. Every MIM's metal3 bottom plate is on the low-impedance side (C_a and C_f on lp and x3f, C_3 on vss).

The figures below are from `make gds` and `signoff run signoff/novif_loop.toml` at commit 2e8e188, in CI.

| Figure | Value |
|---|---|
| Size | 608 um x 559 um (0.340 mm2) |
| DRC (KLayout deck and Magic's full rules) | no errors |
| LVS (netgen) | match |
| Extracted wiring capacitance, all nets (novif_loop.wiring_fF of `signoff run signoff/novif_loop.toml`) | 9.15 pF |
| Extracted capacitance of s1, s2, s3 (fF), from the same extraction | 224, 193, 137 |
| Q of the extracted loop alone at code 34, tt / ss_cold / ff_hot / ss_hot / ff_cold (ac bench of `signoff run signoff/novif_loop.toml`: ideal 40 uA bias currents, vcm at mid-rail; limit 11.5 to 17) | 13.79 / 12.72 / 15.69 / 12.89 / 14.93 |

Note that Magic counts metal4 over capm as metal4-metal3 overlap (84 aF/um2) on top of the MIM device, although capm screens it in silicon. The unit top plates are therefore contacted by 0.33 um pads, while Cc, C_a, C_f and C_3 keep full metal4 plates and carry that term in the extraction (104 fF across each Cc in the extraction of the run above). The Q row of signoff/novif_loop.toml is judged on the loop alone (benches/loop_ac.sp): its bias currents, reference and trim bits are ideal sources at their nominal levels, so that the row holds nothing undrawn. The same extracted loop inside the filter, with the real bias block and reference, gives 14.01 at tt at code 34 (q_typ in `signoff run signoff/novif.toml` at the same commit); the constant-gm bias moves the op-amps' current with the resistors, which the fixed 40 uA does not.

## Model

`model/novif_biquad.va` writes the filter as its equations, with `ddt`: the loop of the block diagram with its passives, the capacitance of the summing nodes s1, s2 and s3 to AC ground (cs1, cs2, cs3), and three op-amps, each

A(s) = A0 (1 + s/wz) (1 + s/wdz) / ((1 + s A0/wu) (1 + s/wdp) (1 + s/(q2 w2) + s²/w2²))

behind its output resistance rout. wu is A0 times the first pole (GBW), wz the zero of Rz, w2 and q2 the pair formed by the second pole and the Rz pole, and wdp, wdz the doublet that the output adds through the sinks' Cgd to the bias node. The parameter `conventional = 1` rewires it as the conventional Tow-Thomas loop (A2 an inverting integrator, R_O1 from A3's output, no R_3). `make model-osdi` compiles it with OpenVAF into `build/model/novif_biquad.osdi`, which signoff loads into every ngspice run of `signoff/novif.toml`.

The model bench (`novif/model.py`, `make model`) runs at each corner:

1. `benches/model_opamp.sp` measures novif_opamp on its schematic in A3's load: open-loop gain, output impedance and input admittance. scipy fits A(s) to the gain from 1 kHz to 600 MHz, with rout read at 5 MHz.
2. One source across each resistor and capacitor of the loop's schematic gives the passives at the corner, with the R_3 legs of the code.
3. `benches/model_bank.sp` drives the schematic bank from its summing side at the code. The summing-node capacitance is what the bank adds there, plus the capacitance of the op-amp input that sums there, plus the extracted wiring of s1, s2 and s3 and of the plates of the bits that are on, read from the extracted netlist. The wiring from a summing node to another node of the loop (s1 to s2, lp and x3, s2 to out, lp and s3) stays between those nodes in the model.
4. The model trims the code to 5 MHz, and the filter's ac bench then runs on the extracted loop at that code. Both Q are read from the -3 dB bandwidth.

The figures below are from the model bench in `signoff run signoff/novif.toml` at commit 65266a5, the same in CI at commit 0b314c1 (model on the fit, transistors on the extracted loop).

| Figure | tt | ss_cold | ff_hot | ss_hot | ff_cold |
|---|---|---|---|---|---|
| Trim code, model and transistors | 33 | 5 | 52 | 2 | 57 |
| A0 (dB) | 71.41 | 71.52 | 69.79 | 69.86 | 72.84 |
| GBW, A0 times the first pole (MHz) | 109.6 | 85.2 | 140.2 | 79.8 | 155.5 |
| 0 dB crossing (MHz) | 212.6 | 187.6 | 202.9 | 172.6 | 261.5 |
| Zero (GBW) | 0.68 | 0.71 | 0.67 | 0.65 | 0.69 |
| Second pole and Rz pole, a complex pair (GBW, and its Q) | 3.41, 0.69 | 4.56, 0.65 | 2.92, 0.57 | 3.90, 0.64 | 3.08, 0.70 |
| Doublet, pole and zero (MHz) | 6.43, 6.89 | 7.31, 7.85 | 7.21, 7.72 | 7.83, 8.55 | 7.24, 7.75 |
| rout at 5 MHz (Ohm) | 196.6 | 196.4 | 190.6 | 227.3 | 163.5 |
| Input capacitance, inverting and non-inverting input (fF) | 84.0, 122.3 | 90.4, 120.4 | 79.0, 126.9 | 92.0, 120.2 | 76.8, 131.2 |
| cs1, cs2, cs3 at the code (fF) | 759, 773, 168 | 594, 597, 174 | 1118, 1146, 163 | 508, 512, 176 | 1224, 1255, 161 |
| Q, model and transistors | 13.00, 13.92 | 12.61, 13.50 | 13.91, 14.78 | 12.59, 13.58 | 13.91, 14.70 |
| Model Q error (%, limit -10 to 10) | -6.61 | -6.59 | -5.85 | -7.29 | -5.34 |

The plan put the zero at 1.0 GBW and real poles at 2.5 and 8 GBW. The fitted zero is lower, and the two poles meet as a complex pair, so they cannot be told apart and both read 3.41 GBW at tt. The zero is what lifts the 0 dB crossing to about twice GBW. GBW, not the crossing, sets the integrators' error at f0.

The model reads about 6% low at every corner. Four parts of the transistor filter that it leaves out were measured in a review of the model, each lowering the transistors' Q against the model's: the wiring from signal nets to the real vcm (1.55%), the op-amp drawn in the loop instead of its schematic (1.75%), the drawn segments of R_3 (about 1%) and the extracted wiring on out and lp (about 0.8%). With cs1, cs2 and cs3 set to zero the model reads Q 10.67 at tt, 25% low (one run of the model deck on the parameters of the tt run). The review is in `doc/design_review.rst`.

### Long record

`make record` sweeps GBW from 30 to 450 MHz in the model fitted at tt, for the NOVIF loop and the conventional loop, holding A0, q2 and rout and moving every other op-amp frequency with GBW. `novif/poles.py` reads the pole Q from a rational fit of each complex response, never from the -3 dB bandwidth, and a right-half-plane pair reads as a negative Q. Two transistor anchors sit at the fitted GBW: the ring-down of the filter after a 60 ns pulse on the extracted loop (`benches/ringdown.sp`) and the same cells wired as the conventional loop on their schematics (`benches/conventional.sp`), whose ringing grows. `novif/gbw_record.py` writes `doc/record.csv` and the plot, and both name their run.

![Pole Q against GBW](doc/q_against_gbw.png)

The record (`make record` at commit 8a48bd4, model and anchors at tt) reads as follows. The NOVIF loop's pole Q is 9.30 at 30 MHz, passes 13 near 90 MHz and holds 13.2 to 13.6 from 100 to 450 MHz. The conventional loop is unstable up to 343.6 MHz, where its pair crosses into the left half-plane, against 4 Q f0 = 280 MHz from the first-order law Q/(1 - 4 Q w0/wu). The law leaves out the summing-node capacitance, which raises each integrator's error at f0 by about 1 + cs/C, and the op-amp's output resistance. Without cs1 to cs3 the model's crossing moves to about 310 MHz, and with rout near zero as well to about 290 MHz (runs of `novif.gbw_record` on edited parameters, not committed). At the fitted GBW the extracted filter rings down with a pole Q of 14.17 at 4.965 MHz, against 13.31 from the model, and the same cells wired as the conventional loop grow with a pole Q of -7.88, against -7.56 from the model, although their -3 dB bandwidth reads a clean +7.88.

### Planted fault of the model

`tests/faults/rz_shorted.patch` shorts Rz in the op-amp's schematic and in every drawn op-amp of the loop. The zero moves into the right half-plane, which the model's op-amp cannot follow, so the fit drops its zero (0 dB at 93 MHz against 212.6 MHz, the pair at 620 MHz with a Q of 1.98) while the transistor filter's Q rises. `signoff run` catches it by model_q: -15.06, -17.55, -12.20, -21.11 and -10.91% at tt, ss_cold, ff_hot, ss_hot and ff_cold, with the model at Q 13.83 against 16.29 on transistors at tt (faults check of `signoff run signoff/novif.toml` at commit 2e8e188, in CI). Without the fault the model's error is -6.61% at tt (the model row above).

## Using it

You need ngspice, the SKY130 kit under `PDK_ROOT`, Python 3 with numpy, scipy and pytest (`make deps` installs them; the model bench fits with scipy), matplotlib for the plots, the datasheet and the long record (`make plotdeps`), OpenVAF for the Verilog-A model, Magic, netgen and KLayout's Python module for the drawn loop, and `signoff`, the project's sign-off tool, which is installed on the project's machines and is not part of this repository. Only a run whose last line reads `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed is listed in `signoff/pending`.

```
make typ     # AC sweep and 5 MHz tone at typical: f0, Q, peak gain, tone gain and THD
make test    # unit tests, then signoff run on every configuration in signoff/
```

| Target | What it runs |
|---|---|
| `make typ` | the ac and tone benches at tt without mismatch, printing f0, Q, peak gain, tone gain and THD |
| `make corners` | ac, tone and the trim search at the five locked corners |
| `make trim CORNER=ss_hot` | the trim search at one corner (tt, ss_cold or ss, ff_hot or ff, ss_hot, ff_cold), printing the code and the f0 error before and after |
| `make mc CORNER=ff_cold` | the trim search over 30 fixed-seed mismatch samples at one corner, recorded |
| `make codes`, `make drift`, `make tone800`, `make ramp`, `make startup`, `make codestep` | the records of the table above |
| `make crossings` | the shortest bench of each block at the four crossing corners, recorded in `doc/crossings.rst` |
| `make opamp` | the op-amp in A3's load at the five corners: A0, unity-gain frequency, margin as a follower, excess phase at 5 MHz, supply current |
| `make plots` | the three plots of the results in `doc/` |
| `make model` | the model bench at the five corners: op-amp fit, summing-node capacitance, model Q against the extracted loop |
| `make record` | the long record of pole Q against GBW for both loops, `doc/record.csv` and `doc/q_against_gbw.png` |
| `make datasheet` | `doc/datasheet.md` and its plots from the last sign-off run, which runs first if there is none |
| `make gds` | the drawn loop and op-amp, and their picture, under `build/gds`, rebuilt when the layout script or a cell changes |
| `make picture` | the picture of the drawn loop in `doc/` |
| `make extract` | the extracted loop at `build/extracted/novif_loop.spice`, the netlist that every bench simulates |
| `make core` | `make gds`, then `signoff run signoff/novif_loop.toml` |
| `make test` | the measurement tests, then `signoff run` on each configuration |

The results of each target are in `build/`, one folder per target, with each run's deck and log.

## Pins

| Pin | Direction | Function |
|---|---|---|
| vdd, vss | supply | 1.62 to 1.98 V |
| en | input | active high, CMOS levels; low powers everything down |
| trim5 | input | range bit: adds 16 units to every bank, as much as trim4, so the code is not binary as a whole |
| trim4 to trim0 | input | capacitor trim bits of 16, 8, 4, 2 and 1 units; each unit adds 1.63% of the mid-scale capacitance, so more units lower f0 |
| in | input | signal input, driven from 1 kOhm nominal |
| out | output | bandpass output, at vcm, for a load of 10 kOhm and 0.5 pF |
| lp | output | lowpass output of A2 |
| vcm | output | mid-rail reference, for gates only |

## Layout of the repository

| Folder | Contents |
|---|---|
| `cells/` | one hand-written SPICE subcircuit per block; `novif_trim.spice` is typed out by `novif_trim.py` beside it |
| `benches/` | ngspice decks of the benches, and their shared fixture |
| `novif/` | measurement code (numpy and scipy), the post scripts, the command benches (trim, wake, model), the op-amp and pole fits, the record writers, the datasheet generator and the plain-ngspice model check |
| `model/` | the Verilog-A biquad |
| `layout/` | the layout script of the loop and its op-amp |
| `tests/` | tests of the measurement code, their hand-written input cases, and the planted faults |
| `signoff/` | the locked limits, the two sign-off configurations (the filter, and the drawn loop alone) and the pending list |
| `records/`, `crossings/` | configurations outside CI for the records and the crossing corners, each including `signoff/novif.toml` |
| `doc/` | the design review table, the record of design failures, the records of runs outside CI and the plots |
