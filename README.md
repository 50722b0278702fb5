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

The figures below come from `signoff run signoff/novif.toml` in `make test`, the run that CI repeats, at the commit that this README describes. Every bench simulates the extracted resonator loop (`build/extracted/novif_loop.spice`, from the drawn loop) with the bias block, the reference and the enable and trim buffers on their schematics. signoff reports each row as "met on the schematic" for that reason, because novif_bias and novif_vref have no layout. The trim and wake benches search the code at each corner, the model bench compares at the code that the model trims to, and the other benches run at the typical code 12. Both configurations end `SIGNOFF PASS`, and the items that the project still holds open are listed in `signoff/pending`.

| Row | Limit | tt | ss_cold | ff_hot |
|---|---|---|---|---|
| f0 after trim (MHz) | 4.85 to 5.15 | 4.968 (code 12) | 4.897 (code 0) | 5.022 (code 30) |
| f0 error before / after trim (%) | | -0.63 / -0.63 | -21.6 / -2.06 | +29.9 / +0.44 |
| Q after trim | 11.5 to 17 | 14.16 | 13.41 | 15.00 |
| Q at typical | 13 to 15 | 14.16 | | |
| Q over 30 mismatch samples | 11.5 to 17 | 13.33 to 14.89 | | |
| Gain of the 5 MHz tone (dB) | 21.9 to 23.9 | 22.73 | | |
| Gain after trim and wake-up (dB) | 19.5 to 25 | 22.70 | 21.24 | 23.26 |
| Wake-up to within 1 dB, worst of four tone phases (us) | at most 10 | 3.0 | 2.8 | 3.2 |
| Bias current after a 0 V ramp (uA) | at least 4 | 9.99 | 7.31 | 13.46 |
| Phase margin, A1 (deg) | at least 55 | 86.4 | 92.7 | 80.6 |
| Phase margin, A3 own loop (deg) | at least 55 | 62.5 | 68.1 | 68.1 |
| Phase margin, integrator-inverter loop (deg) | at least 45 | 60.1 | 65.1 | 51.7 |
| Phase margin, follower (deg) | at least 55 | 88.2 | 88.4 | 88.0 |
| Supply current (mA) | at most 7 | 4.55 | | |
| Power-down current (uA) | at most 2 | | | 1.00 |
| Input-referred noise at 5 MHz (nV/rtHz) | at most 40 | 38.4 | | |
| THD at 400 mVpp (%, stretch) | below 1 | 0.34 | | |
| Trim span (%), schematic bank | at least 25 | 26.05 | 26.05 | 26.05 |
| Largest trim step (%), schematic bank | at most 1.7 | 1.681 | 1.681 | 1.680 |
| Largest w0 Ron C of a bit (mrad), schematic bank | at most 5 | | 3.85 | |
| Model Q against the extracted loop at the code that the model trims to (%) | -10 to 10 | -6.04 (code 12) | -6.68 (code 0) | -5.80 (code 30) |

The bank rows come from the bank bench, which drives one schematic bank from an ideal virtual ground, because the bank is drawn only as part of the loop. Each margin is the smaller of the two ends of the trim range (codes 0 and 31), read at the last falling 0 dB crossing above 20 MHz. Every return ratio that encloses the resonator also crosses 0 dB near f0, which is why the lower crossings are skipped. The figures that are still missing, and the parts not built yet, are listed in `signoff/pending`, which CI prints.

### Records outside CI

Longer runs are make targets. Each writes a record under `doc/records/` (or `doc/crossings.rst`) that names the command and the commit that made it, and every deck of each run is rerun in plain ngspice with the model checks that signoff turns off. All of them simulate the extracted loop.

| Target | Record | What it shows |
|---|---|---|
| `make mc CORNER=tt` | `doc/records/mc_tt.rst` | 30 samples after trim at tt: f0 4.963 to 5.038 MHz, Q 13.33 to 15.00 |
| `make mc CORNER=ss` | `doc/records/mc_ss_cold.rst` | 30 samples after trim at ss_cold, every one at code 0: f0 4.858 to 4.953 MHz, Q 12.50 to 14.36 |
| `make mc CORNER=ff` | `doc/records/mc_ff_hot.rst` | 30 samples after trim at ff_hot, codes 30 and 31: f0 4.969 to 5.032 MHz, Q 14.25 to 15.70 |
| `make codes` | `doc/records/codes.rst` | Q 14.12, 14.16 and 14.22 at codes 0, 12 and 31 at tt, within 0.4% of code 12 |
| `make tone800` | `doc/records/tone800.rst` | a 5 MHz tone at 783 mVpp output: THD 0.64%, every trim plate between -0.06 mV and 1.24 V, so no junction is forward-biased |
| `make ramp` | `doc/records/ramp.rst` | supply ramps of 1 us and 100 us with en high at three corners: vcm within 1.9 mV and out within 2.6 mV of half the supply |
| `make startup` | `doc/records/startup.rst` | bias current after a 0 V ramp over 30 samples at ss_cold: 6.03 to 7.72 uA (at least 4) |
| `make codestep` | `doc/records/codestep.rst` | bit 4 turned on at code 12 with the input at rest: out moves by at most 63.9 mV, and by at most 0.75 mV from 5 us after the change |
| `make crossings` | `doc/crossings.rst` | the five crossing corners; the misses are listed below |

Every sample of the three mismatch runs trims inside 4.85 to 5.15 MHz with Q inside 11.5 to 17. The code step is larger than the plan's 44 mV estimate for the tie alone, because bit 4's switch (140.8 um) and its R_3 leg also inject charge.

At the crossings, trim reaches 5 MHz within 2.6% at ff_hot_low, ss_low_hot and ff_high_cold. At ss_hot and ff_cold it stops at -7.95% and +5.63%, as the plan expects, because the passives and the temperature push f0 the same way, and the tone after wake-up then reads 14.7 and 17.6 dB. A3's own loop keeps only 48.2 degrees at ff_high_cold and 53.5 at ff_cold, against 55, where the unity-gain frequency is highest (266 and 291 MHz). Both misses are listed in `signoff/pending`.

The op-amp, in the load of A3 (5 kOhm and 3.5 pF) and biased from `novif_bias`, gives these figures on its schematic in `make opamp`:

| Figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| A0 (dB) | 71.1 | 71.2 | 69.5 |
| Unity-gain frequency, the 0 dB crossing (MHz) | 214 | 194 | 212 |
| Margin as a follower (deg) | 68.9 | 79.1 | 65.7 |
| Lag beyond 90 degrees at 5 MHz (deg) | -0.10 | -1.00 | 0.44 |
| Supply current (mA) | 1.46 | 1.06 | 1.97 |

The zero, the second pole and the Rz pole come from the model's fit of the same bench (see Model below).

![Response after trim at the three corners](doc/trimmed_response.png)

![Return ratio of the integrator-inverter loop](doc/loop_return_ratio.png)

![Tone envelope after en rises at the three corners](doc/wake_envelope.png)

The three plots are drawn by `doc/plot.py` from the trim, wake and stb benches of `signoff run signoff/novif.toml` on the extracted loop (`make datasheet`, or `make plots` from runs of their own), and each title names its netlist and command.

[The datasheet](doc/datasheet.md) gathers the pins, the corners, every figure of the sign-off run with its netlist and margin, the mismatch records, the op-amp fit of the model and what is still open. `make datasheet` rebuilds it from the last `signoff run signoff/novif.toml`, and runs that first if `build/signoff/novif` holds none.

## Drawn loop

`layout/novif_loop.py` draws novif_loop with klayout.db from the kit's layers. `make gds` writes `build/gds/novif_loop.gds` and `build/gds/novif_opamp.gds` and the picture below, and `make core` then runs `signoff run signoff/novif_loop.toml`, which checks the loop against the kit's KLayout deck and Magic's full rules, matches it in netgen, extracts it with Magic (capacitance only) and simulates the ac bench on it.

![The drawn loop](doc/novif_loop.png)

The three op-amps sit in a row at the top in one orientation, A1, A3 and A2 from the left, so that A3 is in the middle. Each op-amp draws its current copies (bias diode, tail, output sink and cascode replica sink) from one 10 um x 2 um unit on a common-centroid grid of finger pairs, with the diode in the middle and a dummy finger at both ends of every row. The four trimmed banks form one array of 5 um MIM units with a ring of dummy units. C1 and C2 take the middle rows in the order C1 C2 C2 C1 C2 C1 C1 C2, the load dummies take the rows above and below, and every bit's units lie symmetrically about the middle column. The summing-node straps run in their own gaps between rows, and every bit's plate track has a vss lane on both sides, because capacitance from a summing node or a plate to the bank's top lies across C1 or C2 (see the failure record). The 1.41 um resistors are one interleaved array with a dummy at each end, and the R_3 legs are a 0.35 um array with their switches on the s3 side. Every MIM's metal3 bottom plate is on the low-impedance side (C_a and C_f on lp and x3f, C_3 on vss).

| Figure | Value |
|---|---|
| Size | 554 um x 520 um (0.288 mm2) |
| DRC (KLayout deck and Magic's full rules) | no errors |
| LVS (netgen) | match |
| Extracted wiring capacitance, all nets (novif_loop.wiring_fF of `signoff run signoff/novif_loop.toml`) | 7.78 pF |
| Extracted capacitance of s1, s2, s3 (fF), from the same extraction | 193, 166, 122 |
| Q of the extracted loop alone at code 12, tt / ss_cold / ff_hot (ac bench of `signoff run signoff/novif_loop.toml`: ideal 40 uA bias currents, vcm at mid-rail; limit 11.5 to 17) | 13.94 / 12.93 / 15.61 |

Note that Magic counts metal4 over capm as metal4-metal3 overlap (84 aF/um2) on top of the MIM device, although capm screens it in silicon. The unit top plates are therefore contacted by 0.33 um pads, while Cc, C_a, C_f and C_3 keep full metal4 plates and carry that term in the extraction (about 94 fF across each Cc). The Q row of signoff/novif_loop.toml is judged on the loop alone (benches/loop_ac.sp): its bias currents, reference and trim bits are ideal sources at their nominal levels, so that the row holds nothing undrawn. The same extracted loop inside the filter, with the real bias block and reference, gives 14.16 / 13.20 / 15.13 at code 12 (`signoff sim signoff/novif.toml ac --corner C --samples 0`, one run at each corner); the constant-gm bias moves the op-amps' current with the resistors, which the fixed 40 uA does not.

## Model

`model/novif_biquad.va` writes the filter as its equations, with `ddt`: the loop of the block diagram with its passives, the capacitance of the summing nodes s1, s2 and s3 to AC ground (cs1, cs2, cs3), and three op-amps, each

A(s) = A0 (1 + s/wz) (1 + s/wdz) / ((1 + s A0/wu) (1 + s/wdp) (1 + s/(q2 w2) + s²/w2²))

behind its output resistance rout. wu is A0 times the first pole (GBW), wz the zero of Rz, w2 and q2 the pair formed by the second pole and the Rz pole, and wdp, wdz the doublet that the output adds through the sinks' Cgd to the bias node. The parameter `conventional = 1` rewires it as the conventional Tow-Thomas loop (A2 an inverting integrator, R_O1 from A3's output, no R_3). `make model-osdi` compiles it with OpenVAF into `build/model/novif_biquad.osdi`, which signoff loads into every ngspice run of `signoff/novif.toml`.

The model bench (`novif/model.py`, `make model`) runs at each corner:

1. `benches/model_opamp.sp` measures novif_opamp on its schematic in A3's load: open-loop gain, output impedance and input admittance. scipy fits A(s) to the gain from 1 kHz to 600 MHz, with rout read at 5 MHz.
2. One source across each resistor and capacitor of the loop's schematic gives the passives at the corner, with the R_3 legs of the code.
3. `benches/model_bank.sp` drives the schematic bank from its summing side at the code. The summing-node capacitance is what the bank adds there, plus the capacitance of the op-amp input that sums there, plus the extracted wiring of s1, s2 and s3 and of the plates of the bits that are on, read from the extracted netlist. The wiring from a summing node to another node of the loop (s1 to s2, lp and x3, s2 to out, lp and s3) stays between those nodes in the model.
4. The model trims the code to 5 MHz, and the filter's ac bench then runs on the extracted loop at that code. Both Q are read from the -3 dB bandwidth.

The figures below are from the model bench in `signoff run signoff/novif.toml` (model on the fit, transistors on the extracted loop).

| Figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| Trim code, model and transistors | 12 | 0 | 30 |
| A0 (dB) | 71.40 | 71.52 | 69.78 |
| GBW, A0 times the first pole (MHz) | 109.7 | 85.2 | 140.3 |
| 0 dB crossing (MHz) | 213.5 | 193.5 | 211.8 |
| Zero (GBW) | 0.68 | 0.69 | 0.65 |
| Second pole and Rz pole, a complex pair (GBW, and its Q) | 3.43, 0.69 | 4.55, 0.66 | 2.89, 0.57 |
| Doublet, pole and zero (MHz) | 6.42, 6.88 | 7.42, 7.98 | 7.35, 7.88 |
| rout at 5 MHz (Ohm) | 195.5 | 195.9 | 189.4 |
| Input capacitance, inverting and non-inverting input (fF) | 84.0, 122.3 | 90.4, 120.4 | 79.0, 127.0 |
| cs1, cs2, cs3 at the code (fF) | 625, 645, 153 | 352, 364, 160 | 957, 986, 148 |
| Q, model and transistors | 13.31, 14.16 | 12.51, 13.41 | 14.13, 15.00 |
| Model Q error (%, limit -10 to 10) | -6.04 | -6.68 | -5.80 |

The plan put the zero at 1.0 GBW and real poles at 2.5 and 8 GBW. The fitted zero is lower, and the two poles meet as a complex pair, so they cannot be told apart and both read 3.43 GBW at tt. The zero is what lifts the 0 dB crossing to about twice GBW. GBW, not the crossing, sets the integrators' error at f0.

The model reads about 6% low at every corner. Four parts of the transistor filter that it leaves out were measured in a review of the model, each lowering the transistors' Q against the model's: the wiring from signal nets to the real vcm (1.55%), the op-amp drawn in the loop instead of its schematic (1.75%), the drawn segments of R_3 (about 1%) and the extracted wiring on out and lp (about 0.8%). With cs1, cs2 and cs3 set to zero the model reads Q 10.67 at tt, 25% low (one run of the model deck on the parameters of the tt run). The review is in `doc/design_review.rst`.

### Long record

`make record` sweeps GBW from 30 to 450 MHz in the model fitted at tt, for the NOVIF loop and the conventional loop, holding A0, q2 and rout and moving every other op-amp frequency with GBW. `novif/poles.py` reads the pole Q from a rational fit of each complex response, never from the -3 dB bandwidth, and a right-half-plane pair reads as a negative Q. Two transistor anchors sit at the fitted GBW: the ring-down of the filter after a 60 ns pulse on the extracted loop (`benches/ringdown.sp`) and the same cells wired as the conventional loop on their schematics (`benches/conventional.sp`), whose ringing grows. `novif/gbw_record.py` writes `doc/record.csv` and the plot, and both name their run.

![Pole Q against GBW](doc/q_against_gbw.png)

The record (`make record` at commit 8a48bd4, model and anchors at tt) reads as follows. The NOVIF loop's pole Q is 9.30 at 30 MHz, passes 13 near 90 MHz and holds 13.2 to 13.6 from 100 to 450 MHz. The conventional loop is unstable up to 343.6 MHz, where its pair crosses into the left half-plane, against 4 Q f0 = 280 MHz from the first-order law Q/(1 - 4 Q w0/wu). The law leaves out the summing-node capacitance, which raises each integrator's error at f0 by about 1 + cs/C, and the op-amp's output resistance. Without cs1 to cs3 the model's crossing moves to about 310 MHz, and with rout near zero as well to about 290 MHz (runs of `novif.gbw_record` on edited parameters, not committed). At the fitted GBW the extracted filter rings down with a pole Q of 14.17 at 4.965 MHz, against 13.31 from the model, and the same cells wired as the conventional loop grow with a pole Q of -7.88, against -7.56 from the model, although their -3 dB bandwidth reads a clean +7.88.

### Planted fault of the model

`tests/faults/rz_shorted.patch` shorts Rz in the op-amp's schematic and in every drawn op-amp of the loop. The zero moves into the right half-plane, which the model's op-amp cannot follow, so the fit drops its zero (0 dB at 93 MHz against 213.5 MHz, the pair at 620 MHz with a Q of 1.97) while the transistor filter's Q rises. `signoff run` catches it by model_q: -14.32, -17.21 and -12.07% at tt, ss_cold and ff_hot, with the model at Q 14.16 against 16.52 on transistors at tt (faults check of `signoff run signoff/novif.toml`). Without the fault the model's error is -6.04% at tt.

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
