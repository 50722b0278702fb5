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

R_3 raises the noise gain of A3 by what the trim switches, the plate tracks and the op-amp inputs add on s1 and s2 (1/beta3 = 1/beta1 + 1/beta2), which keeps the compensation balanced. That capacitance grows with the code, so four legs switched by bits 5 to 2 add conductance beside R_3. R_3 and its legs return to r3n, which a 10 pF MIM (C_3) holds at AC ground, so no DC current is drawn from vcm even when A3 is off. Each op-amp copies its currents from its own 40 uA output of the bias block, and every device in that copy is built from one matched unit, because Q follows the match of the three op-amps' unity-gain frequencies. Every resistor is res_high_po and every designed capacitor is cap_mim_m3_1. NOVIF has no digital logic, because enable and trim are buffered by transistor-level inverters, one drawn cell (novif_buf) for each, so there is no RTL, no logic flow and no logic bench.

## Results

The figures below come from `signoff run signoff/novif.toml` at commit b950d60 (`make test` and CI repeat it). The datasheet is written from the same command at commit 5cd3203, which gave the same figures to the digits shown, at the five locked corners: tt (1.8 V, 27 C), ss_cold (1.62 V, -40 C, res and cap high), ff_hot (1.98 V, 85 C, res and cap low), ss_hot (1.62 V, 85 C, res and cap high) and ff_cold (1.98 V, -40 C, res and cap low). Every bench that instantiates the IP simulates the extraction of the whole drawn IP, novif_open, with the resonator loop and its three op-amps and four banks, the bias block, the reference, the seven buffers, and the top level's rails, routes and fill (`signoff extract signoff/novif.toml novif_open` writes it to `build/extracted/`). The rows that the locked limits hold on the loop or the reference are judged through their twins on novif_open, with the same figures and limits (see The whole IP below), and the locked rows themselves are pending, so the run ends `SIGNOFF OPEN`. The startup row runs the bias block alone and the bank rows one schematic bank alone, on their schematics, and the model row fits its op-amp to the op-amp's schematic. Schematic simulations of the whole IP include `benches/wireload.inc`, the drawn loop's wiring capacitance on the schematic's nets (`make wireload` writes it from the loop's extraction), and on that schematic Q at typical is 13.73 at the typical code and 13.64 after trim to code 33, against the specification's 13 to 15 (`signoff run signoff/novif_schematic.toml` at commit 5cd3203). The trim and wake benches search the code at each corner, the model bench compares at the code that the model trims to, and the other benches run at the typical code 34 (the range bit and trim1, 18 units). The other configurations end `SIGNOFF PASS`, and the items that the project still holds open are listed in `signoff/pending`.

| Row | Limit | tt | ss_cold | ff_hot | ss_hot | ff_cold |
|---|---|---|---|---|---|---|
| Trim code (units above the fixed part) | | 33 (17) | 5 (5) | 52 (36) | 2 (2) | 57 (41) |
| f0 before trim, at code 34 (MHz) | | 4.947 | 3.908 | 6.465 | 3.674 | 6.891 |
| f0 after trim (MHz) | 4.85 to 5.15 | 5.030 | 4.970 | 4.999 | 4.992 | 5.010 |
| f0 error before / after trim (%) | | -1.07 / +0.59 | -21.8 / -0.59 | +29.3 / -0.01 | -26.5 / -0.17 | +37.8 / +0.20 |
| Q after trim | 11.5 to 17 | 14.04 | 13.64 | 14.87 | 13.73 | 14.77 |
| Q at typical | 13 to 15 | 14.13 | | | | |
| Q over 30 mismatch samples | 11.5 to 17 | 13.67 to 15.03 | | | | |
| Gain of the 5 MHz tone (dB) | 21.9 to 23.9 | 22.48 | | | | |
| Gain after trim and wake-up (dB) | 19.5 to 25 | 22.70 | 22.50 | 23.22 | 22.80 | 23.13 |
| Wake-up to within 1 dB, worst of four tone phases (us) | at most 10 | 2.8 | 3.2 | 3.2 | 3.2 | 2.8 |
| Bias current after a 0 V ramp, bias schematic (uA) | at least 4 | 9.99 | 7.31 | 13.46 | 9.26 | 10.87 |
| Phase margin, A1 (deg) | at least 55 | 85.6 | 91.7 | 79.5 | 88.1 | 83.5 |
| Phase margin, A3 own loop, code 0 (deg) | at least 55 | 63.2 | 72.1 | 72.4 | 62.9 | 66.8 |
| Phase margin, integrator-inverter loop, code 63 (deg) | at least 45 | 57.9 | 62.1 | 48.5 | 61.0 | 54.2 |
| Phase margin, follower (deg) | at least 55 | 87.7 | 87.9 | 87.5 | 88.1 | 87.2 |
| Supply current (mA) | at most 7 | 4.55 | | | | |
| Power-down current (uA) | at most 2 | | | 1.37 | | |
| Input-referred noise at 5 MHz (nV/rtHz) | at most 40 | 39.07 | | | | |
| THD at 400 mVpp (%, stretch) | below 1 | 0.35 | | | | |
| Trim span (%), schematic bank | at least 25 | 38.21 | 38.21 | 38.21 | 38.21 | 38.21 |
| Largest trim step (%), schematic bank | at most 1.7 | 1.626 | 1.626 | 1.626 | 1.626 | 1.626 |
| Largest w0 Ron C of a bit (mrad), schematic bank | at most 5 | | 3.85 | | | |
| Model Q against the whole IP at the code that the model trims to (%) | -10 to 10 | -5.51 | -5.32 | -4.75 | -5.89 | -4.28 |

Against the run on each block's own extraction joined by the schematic (commit 4d3a3f6), the whole extraction moves Q at typical from 14.11 to 14.13 and Q after trim by 0.01 to 0.02 at each corner, the tone's gain by 0.01 dB, the margins by at most 0.2 degrees and the model's error by 0.07 to 0.13 points at each corner; the codes, f0, the supply and power-down currents and the noise are unchanged. The 30 mismatch samples give 13.67 to 15.03 against 13.53 to 14.73, while Q at typical moved by 0.02; why the spread differs was not examined. The bias current is the same on the bias's schematic as on its extraction, within 0.05% (`signoff/novif_bias.toml`). The buffers' leakage, which raised the power-down current from 1.15 to 1.37 uA when they were first extracted, is in the failure record.

At every corner the trim keeps at least two units to spare at each end of the range: ss_hot ends on 2 units and ff_cold on 41 of 47. The bank rows come from the bank bench, which drives one schematic bank from an ideal virtual ground over all 64 codes, because the bank is drawn only as part of the loop. It orders the codes by units (codes 0 to 15, then 32 to 63), so the step from 15 to 16 units is the step from code 15 to code 32. Each margin is the smaller of the two ends of the trim range (codes 0 and 63). The three op-amps' margins are read at the last falling 0 dB crossing above 20 MHz, which is twice the highest f0 of any code at a locked corner (9.80 MHz at ff_cold, code 0, from `signoff sim signoff/novif.toml ac --corner ff_cold --samples 0 --at code=0` at commit 0b314c1, extracted loop). A3's own loop is least at code 0 and the integrator-inverter loop at code 63 at every corner, and the integrator-inverter loop crosses at 35.5 MHz at ss_hot, its lowest (stb in `signoff run signoff/novif.toml` at commit cbd7f9c, extracted blocks). Every return ratio that encloses the resonator also crosses 0 dB near f0, which is why the lower crossings are skipped. The follower's loop does not enclose the resonator and crosses 0 dB once, at 0.33 to 0.65 MHz over the five corners (stb in the same run), where its margin is read. The figures that are still missing, and the parts not built yet, are listed in `signoff/pending`, which CI prints.

### Drift over temperature

At a fixed code f0 follows the resistors' temperature coefficient, so you must find the code at the operating temperature. At the typical code at tt (`make drift` at commit 173fae7, extracted loop), f0 is 5.096, 4.947 and 4.787 MHz at -40, 27 and 85 C and 1.8 V, which is +3.00% and -3.25% from 27 C, or +1.8 and -1.9 trim steps of 1.68% (the step from code 34 to code 35 in `make codes`). That is about one step for every 30 to 38 K. Over the supply at 27 C, f0 moves by -0.36% at 1.62 V and +0.29% at 1.98 V, less than a quarter of a step. The datasheet gives the same table.

### Records outside CI

Longer runs are make targets. Each writes a record under `doc/records/` (or `doc/crossings.rst`) that names the command and the commit that made it, and every deck of each run is rerun in plain ngspice with the model checks that signoff turns off. Each record says which netlist it simulated: `make vcm` and `make supplies` the whole IP, and the records made before it was drawn the extracted loop.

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
| `make supplies` | `doc/records/supplies.rst` | each op-amp's and the follower's vdd and vss at rest at tt on the whole IP extracted with wire resistance (commit 2b70c7c), the worst node at each output stage: fed at the middle of the rails, where novif_open labels them: vdd 1.7897, 1.7917 and 1.7896 V and vss 7.0, 5.8 and 7.0 mV at A1, A3 and A2 (spreads 2.1 and 1.2 mV, against 10 mV), and the follower at 1.7965 V and 3.65 mV; 4.653 mA at rest |
| `make vcm` | `doc/records/vcm.rst` | Q at tt at the typical code on the whole extraction (commit 2b70c7c) with vcm held by the reference and its decoupling, 14.129, against vcm ideal, 14.063: +0.469%, within the 0.5% that the two must agree to |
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

## Drawn blocks

Every block of NOVIF is drawn by one short script under `layout/`, which places its devices from explicit tables and wires them on explicit tracks with klayout.db. The scripts take their layers and device primitives (MOS fingers in lvt and standard, res_high_po segments, cap_mim_m3_1 units, taps, ptap rings and antenna diodes) from `layout/sky130.py`, and nothing else. `make gds` writes each block to `build/gds/` and the picture of the loop, and `make picture` copies the picture below into `doc/`. Each drawn block is signed off in its own configuration, which checks it against the kit's KLayout deck and Magic's full rules, matches it in netgen, extracts it with Magic (capacitance only) and runs its row at the five corners. `make antenna` runs Magic's antennacheck on every drawn block, because signoff does not check antennas on an analog block.

| Block | Script (lines) | Size (um) | Signed off by | Row there |
|---|---|---|---|---|
| novif_opamp | `layout/novif_opamp.py` (296) | 140.89 x 195.03 | as three instances inside the loop | |
| novif_loop (the three op-amps, the four banks, the resistors and the R_3 legs) | `layout/novif_loop.py` (764) | 611.18 x 549.80 | `signoff/novif_loop.toml` | Q at code 34 |
| novif_bias | `layout/novif_bias.py` (276) | 81.25 x 49.55 | `signoff/novif_bias.toml` | bias current after a 0 V ramp |
| novif_vref | `layout/novif_vref.py` (269) | 284.52 x 121.10 | `signoff/novif_vref.toml` | the follower's margin, broken at vfo and vcm |
| novif_buf (the enable buffer and the six trim buffers) | `layout/novif_buf.py` (119) | 4.54 x 6.66 | `signoff/novif_loop.toml`, beside the loop | |
| novif_open (the top level with its loop breaks as pins) and novif (the IP, with its straps, ports and LEF) | `layout/novif_open.py` (524), `layout/novif.py` (105) | 761.23 x 549.80 | `signoff/novif_top.toml` (novif), and every row of `signoff/novif.toml` (novif_open) | wake-up of the IP at five corners |
| kit module | `layout/sky130.py` (305) | | | |

![The drawn loop](doc/novif_loop.png)

The three op-amps sit in a row at the top in one orientation, A1, A3 and A2 from the left, so that A3 is in the middle. Each op-amp draws its current copies (bias diode, tail, output sink and cascode replica sink) from one 10 um x 2 um unit on a common-centroid grid of finger pairs, with the diode in the middle and a dummy finger at both ends of every row, inside a ptap ring tied to its vss column. Its vdd and vss run on 4 um metal3 columns, and the output stage, which carries 1.2 mA, leaves its rows on 0.8 um (sinks) and 1.2 um (driver and enable switch) metal2 tracks with a via on every strip. Above the op-amps, vss and vdd run on 5 um metal4 rails with via3 arrays into each op-amp's columns; the supplies are labelled on those rails alone. Under them, the channel is an explicit table of metal2 tracks, in which s1, s2, s3 and vcm each run between two vss tracks, and the script checks its tracks, stubs and vias before it draws.

The four trimmed banks form one array of 5 um MIM units with a ring of dummy units, each bank in four rows of 23 units (85 units and 7 spares). C1 and C2 take the middle rows in the order C1 C2 C2 C1 C2 C1 C1 C2, the load dummies take the rows above and below, and every bit's units lie symmetrically about the middle column. The summing-node straps run in their own gaps between rows, and every bit's plate track has a vss lane on both sides, because capacitance from a summing node or a plate to the bank's top lies across C1 or C2 (see the failure record). Each switch column has a ptap ring returned on a metal3 stub of its own, apart from the shield lanes, and so have the R_3 legs' switches. Each inverted-bit bus carries a 0.7 um diode at both sides of the array (12 in all, `dant*` in `cells/novif_loop.spice`), and the tie gates reach their buses on metal3, so they meet the diode at the same step. The 1.41 um resistors are one interleaved array with a dummy at each end, in which R_O1 and R_O2 sit at slots 5 and 19 and R_a and R_f at 8 and 16, each pair about the centre at 12. The R_3 legs are a 0.35 um array with their switches on the s3 side. Every MIM's metal3 bottom plate is on the low-impedance side (C_a and C_f on lp and x3f, C_3 on vss).

The bias places its reference pair (the 5 um reference device and the 20 um wide device, each one finger as the schematic sizes it) in a shared guard ring, and its matched output pfets (four 20 um fingers for each op-amp's 40 uA and one for the follower's 10 uA) in one common-centroid row with a dummy at each end, with its start-up, its clamps and the 29.5 um res_high_po between two dummies. The reference draws its divider as matched res_high_po segments, its follower's pair and loads in common centroid, its 20 pF and 10 pF MIMs 4 um apart, and the fast-settle switches and timer. The buffer is one drawn cell of two inverters (`cells/novif_buf.spice`), of which `cells/novif.spice` takes seven copies, one for enable and one for each trim bit; it is signed off beside the loop in `signoff/novif_loop.toml`. Each of the bias, the reference and the buffer sits inside a ptap ring.

The figures below are from `make gds` and the `signoff run` of each configuration at commit e6f6771; `make antenna` at the same commit.

| Figure | Value |
|---|---|
| DRC (KLayout deck and Magic's full rules), every block | no errors |
| LVS (netgen) | match: the loop 521 devices and 27 ports, the buffer 4 devices once netgen merges the second stage's parallel fingers, the bias and the reference |
| Antenna violations (Magic's antennacheck, flat) | none on any block; 16 on the loop before the diodes, on t0b to t5b, up to a metal2 ratio of 1762 against 400 |
| Extracted wiring capacitance of the loop, all nets (novif_loop.wiring_fF) | 9.39 pF |
| Extracted capacitance of s1, s2, s3 (fF), summed over the extracted capacitors on each net | 245, 206, 141 |
| Q of the extracted loop alone at code 34, tt / ss_cold / ff_hot / ss_hot / ff_cold (limit 11.5 to 17) | 14.04 / 12.90 / 16.10 / 13.08 / 15.28 |
| Bias current after a 0 V ramp on the extracted bias, tt / ss_cold / ff_hot / ss_hot / ff_cold (uA, at least 4) | 9.99 / 7.31 / 13.46 / 9.26 / 10.87 |
| Follower's margin on the extracted reference, tt / ss_cold / ff_hot / ss_hot / ff_cold (deg, at least 55) | 87.69 / 87.92 / 87.42 / 88.18 / 87.19 |
| Each op-amp's supply at rest at tt, on the loop extracted with wire resistance (`make supplies` at commit 6e8289d, before the whole IP was drawn; the record now covers the whole IP) | A1, A3 and A2 at vdd 1.7883, 1.7904 and 1.7909 V (spread 2.6 mV) and vss 8.8, 7.2 and 6.5 mV (spread 2.3 mV), the worst node at each op-amp's enable switch and output sinks |

### The whole IP

`layout/novif_open.py` places the loop, the bias, the reference and the seven buffers and draws the top level, and `layout/novif.py` makes the IP of it: novif_open with each loop break joined by a short strap, every port of novif labelled on metal in its top cell, and the LEF (`build/lef/novif.lef`: the size, each pin on its metal, and obstructions over all other metal). `make gds` writes both, and `make picture` copies the picture below into `doc/`.

![The drawn IP](doc/novif.png)

The loop sits at the origin. The bias is placed left of A1 below the rails, with the enable buffer beside it, and the six trim buffers sit above the left end of the loop's channel, where each trim line leaves its track on the stub that brought it in. The reference is turned so that its pins face the loop, with vcm level with the channel's vcm track, which runs on to it between its two vss tracks. vss and vdd continue the loop's 5 um metal4 rails to the IP's left edge, each pinned along its whole length, and turn down a channel between the loop and the reference, with via3 arrays into the reference's supply pins, and each block's supply joins them on its own strap or riser. The three op-amps' bias currents rise from their ib columns to metal2 tracks under the rails, each between two vss tracks, and ib4 runs on to the reference between two vss lines. A vcm branch runs to the bottom edge between a vss line and the vss rail, and in, lp and out leave the resistor array's bottom ends on metal4 straight to the bottom edge. The loop breaks are pins 0.7 um apart on metal4 over the channel, a1o and out at A1's output and x3, x3c and x3f at A3's, and vfo and vcm at the reference's edge. The fill is a 5 um pillar of a substrate tap, li and metal1 to metal4 on one cell, placed on a 7 um grid in six open regions wherever it keeps 1.5 um clear of every drawn shape and 2.5 um of every well. None of those regions reaches the loop's blocks, its channel or the right channel, so the fill keeps off s1, s2, s3, vcm and their straps, and it is tied to vss through the substrate. The script checks, before it draws, that every point where a route lands lies on the right net of the block as drawn.

The figures below are from `make gds`, `signoff run signoff/novif_top.toml` and `signoff run signoff/novif.toml` at commit b950d60, and from the records named.

| Figure | Value |
|---|---|
| Size | 761.23 x 549.80 um (418,520 um2) |
| Metal density of the top cell (li, metal1 to metal4) | 14.2, 16.2, 17.3, 25.7 and 22.3% |
| DRC (KLayout deck and Magic's full rules), LVS and the LEF check, novif | no errors; LVS matches |
| Antenna violations (`make antenna`, flat) | none |
| Extracted wiring capacitance of the IP, all nets (novif.wiring_fF) | 12.68 pF |
| Extracted capacitance of s1, s2, s3 and vcm (fF) in novif_open, summed over the extracted capacitors on each net | 245.5, 206.0, 141.2 and 1112; the loop alone 245.2, 205.8, 140.9 and 117, and vcm's rise is the reference's 20 pF plate and its routes |
| Wake-up to within 1 dB on the IP, tt / ss_cold / ff_hot / ss_hot / ff_cold (us, at most 10) | 2.8 / 3.2 / 3.2 / 3.2 / 2.8 |
| Q at tt, typical code, vcm held by the reference against vcm ideal (`make vcm` at commit 2b70c7c) | 14.129 against 14.063, +0.469% (within 0.5%) |
| Each op-amp's and the follower's supply at rest at tt, whole IP extracted with wire resistance (`make supplies` at commit 2b70c7c) | fed at the middle of the rails, where novif_open labels them: vdd 1.7897, 1.7917 and 1.7896 V and vss 7.0, 5.8 and 7.0 mV at A1, A3 and A2 (spreads 2.1 and 1.2 mV, against 10 mV), and the follower at 1.7965 V and 3.65 mV; 4.653 mA at rest |

`signoff/novif_top.toml` signs off the IP: zero errors in the kit's KLayout deck and Magic's full rules on the whole cell, the kit's density deck on a finished tile (density = true, which bounds density from above only), an LVS match, the extraction, the LEF check, and wake_time on the whole extraction at the five corners. `make antenna` checks the whole IP too. novif_open takes its layout key in `signoff/novif.toml`, so every bench there that instantiates the IP simulates its whole extraction. The locked rows name the block inside the IP that each figure is about (novif_loop, or novif_vref for the follower's margin), and signoff counts a bench on the flat extraction of novif_open as holding novif_open alone, so it does not measure those 14 rows. Each has a twin in `signoff/novif.toml`, its name with `_whole`, with the same figure, limits, corners and samples on novif_open, which signoff judges in its place, and the 13 gating rows among them are pending in `signoff/pending` until the locked rows name novif_open. That run therefore ends `SIGNOFF OPEN`.

Each configuration carries planted layout faults, each a patch under `tests/faults/` that signoff applies to a copy and rebuilds with `make gds`, and each was caught in the runs above. In `signoff/novif_loop.toml`, rz_strapped (a metal1 strap over Rz in the op-amp) is caught by LVS. In `signoff/novif_bias.toml`, bias_swapped_pair (a finger pair of output 2 wired as output 1, so 60 and 20 uA) is caught by LVS (xout1 W=120 against 80). In `signoff/novif_vref.toml`, vref_decouple_on_filter (the 20 pF MIM's top plate on the filter node instead of vcm) is caught by LVS. In `signoff/novif.toml`, rz_strapped is caught by q_typ (16.47 at tt), conventional_return (R_O1 drawn to x3f) by tone_typ (-53.17 dB) and rz_shorted by model_q (below). In `signoff/novif_top.toml`, vcm_strap_missing (the IP without the strap between the follower's output and vcm) is caught by LVS.

Note that Magic counts metal4 over capm as metal4-metal3 overlap (84 aF/um2) on top of the MIM device, although capm screens it in silicon. The unit top plates are therefore contacted by 0.33 um pads, while Cc, C_a, C_f and C_3 keep full metal4 plates and carry that term in the extraction. The Q row of signoff/novif_loop.toml is judged on the loop alone (benches/loop_ac.sp): its bias currents, reference and trim bits are ideal sources at their nominal levels, so that the row holds nothing outside the loop. The loop's extracted s1 and s2 grew by 21 and 13 fF with the supply rails and the rings (224 and 193 fF at commit 2e8e188), which lifts Q alone by 0.2 to 0.4 against that commit's 13.79 / 12.72 / 15.69 / 12.89 / 14.93. The loop inside the filter, with the drawn bias and reference, gives q_typ 14.11 at tt (results above). The bias and the reference are extracted and simulated alone in their own configurations with their benches' ideal loads, and inside the filter in `signoff/novif.toml`.

## Model

`model/novif_biquad.va` writes the filter as its equations, with `ddt`: the loop of the block diagram with its passives, the capacitance of the summing nodes s1, s2 and s3 to AC ground (cs1, cs2, cs3), and three op-amps, each

A(s) = A0 (1 + s/wz) (1 + s/wdz) / ((1 + s A0/wu) (1 + s/wdp) (1 + s/(q2 w2) + s²/w2²))

behind its output resistance rout. wu is A0 times the first pole (GBW), wz the zero of Rz, w2 and q2 the pair formed by the second pole and the Rz pole, and wdp, wdz the doublet that the output adds through the sinks' Cgd to the bias node. The parameter `conventional = 1` rewires it as the conventional Tow-Thomas loop (A2 an inverting integrator, R_O1 from A3's output, no R_3). `make model-osdi` compiles it with OpenVAF into `build/model/novif_biquad.osdi`, which signoff loads into every ngspice run of `signoff/novif.toml`.

The model bench (`novif/model.py`, `make model`) runs at each corner:

1. `benches/model_opamp.sp` measures novif_opamp on its schematic in A3's load: open-loop gain, output impedance and input admittance. scipy fits A(s) to the gain from 1 kHz to 600 MHz, with rout read at 5 MHz.
2. One source across each resistor and capacitor of the loop's schematic gives the passives at the corner, with the R_3 legs of the code.
3. `benches/model_bank.sp` drives the schematic bank from its summing side at the code. The summing-node capacitance is what the bank adds there, plus the capacitance of the op-amp input that sums there, plus the extracted wiring of s1, s2 and s3 and of the plates of the bits that are on, read from the extracted netlist. The wiring from a summing node to another node of the loop (s1 to s2, lp and x3, s2 to out, lp and s3) stays between those nodes in the model.
4. The model trims the code to 5 MHz, and the filter's ac bench then runs on the extracted blocks at that code. Both Q are read from the -3 dB bandwidth.

The figures below are from the model bench in `signoff run signoff/novif.toml` at commit 4d3a3f6 (model on the fit to the op-amp's schematic, biased from the extracted bias block; transistors on the extracted blocks).

| Figure | tt | ss_cold | ff_hot | ss_hot | ff_cold |
|---|---|---|---|---|---|
| Trim code, model and transistors | 33 | 5 | 52 | 2 | 57 |
| A0 (dB) | 71.41 | 71.51 | 69.79 | 69.86 | 72.85 |
| GBW, A0 times the first pole (MHz) | 109.6 | 85.1 | 140.3 | 79.7 | 155.6 |
| 0 dB crossing (MHz) | 212.7 | 187.2 | 203.1 | 172.3 | 262.0 |
| Zero (GBW) | 0.68 | 0.71 | 0.67 | 0.65 | 0.69 |
| Second pole and Rz pole, a complex pair (GBW, and its Q) | 3.41, 0.69 | 4.57, 0.65 | 2.92, 0.57 | 3.90, 0.64 | 3.08, 0.70 |
| Doublet, pole and zero (MHz) | 6.43, 6.89 | 7.29, 7.84 | 7.21, 7.72 | 7.82, 8.54 | 7.25, 7.76 |
| rout at 5 MHz (Ohm) | 196.6 | 196.5 | 190.5 | 227.4 | 163.5 |
| Input capacitance, inverting and non-inverting input (fF) | 84.0, 122.3 | 90.4, 120.3 | 79.0, 126.9 | 92.0, 120.1 | 76.8, 131.2 |
| cs1, cs2, cs3 at the code (fF) | 787, 792, 177 | 621, 616, 183 | 1146, 1165, 172 | 536, 531, 185 | 1252, 1274, 169 |
| Q, model and transistors | 13.27, 14.03 | 12.91, 13.62 | 14.16, 14.86 | 12.92, 13.71 | 14.14, 14.76 |
| Model Q error (%, limit -10 to 10) | -5.41 | -5.22 | -4.67 | -5.76 | -4.21 |

The plan put the zero at 1.0 GBW and real poles at 2.5 and 8 GBW. The fitted zero is lower, and the two poles meet as a complex pair, so they cannot be told apart and both read 3.41 GBW at tt. The zero is what lifts the 0 dB crossing to about twice GBW. GBW, not the crossing, sets the integrators' error at f0.

The model reads 4.2 to 5.8% low over the corners. Four parts of the transistor filter that it leaves out were measured in a review of the model, each lowering the transistors' Q against the model's: the wiring from signal nets to the real vcm (1.55%), the op-amp drawn in the loop instead of its schematic (1.75%), the drawn segments of R_3 (about 1%) and the extracted wiring on out and lp (about 0.8%). With cs1, cs2 and cs3 set to zero the model reads Q 10.67 at tt, 25% low (one run of the model deck on the parameters of the tt run). The review is in `doc/design_review.rst`.

### Long record

`make record` sweeps GBW from 30 to 450 MHz in the model fitted at tt, for the NOVIF loop and the conventional loop, holding A0, q2 and rout and moving every other op-amp frequency with GBW. `novif/poles.py` reads the pole Q from a rational fit of each complex response, never from the -3 dB bandwidth, and a right-half-plane pair reads as a negative Q. Two transistor anchors sit at the fitted GBW: the ring-down of the filter after a 60 ns pulse on the extracted loop (`benches/ringdown.sp`) and the same cells wired as the conventional loop on their schematics (`benches/conventional.sp`), whose ringing grows. `novif/gbw_record.py` writes `doc/record.csv` and the plot, and both name their run.

![Pole Q against GBW](doc/q_against_gbw.png)

The record (`make record` at commit 8a48bd4, model and anchors at tt) reads as follows. The NOVIF loop's pole Q is 9.30 at 30 MHz, passes 13 near 90 MHz and holds 13.2 to 13.6 from 100 to 450 MHz. The conventional loop is unstable up to 343.6 MHz, where its pair crosses into the left half-plane, against 4 Q f0 = 280 MHz from the first-order law Q/(1 - 4 Q w0/wu). The law leaves out the summing-node capacitance, which raises each integrator's error at f0 by about 1 + cs/C, and the op-amp's output resistance. Without cs1 to cs3 the model's crossing moves to about 310 MHz, and with rout near zero as well to about 290 MHz (runs of `novif.gbw_record` on edited parameters, not committed). At the fitted GBW the extracted filter rings down with a pole Q of 14.17 at 4.965 MHz, against 13.31 from the model, and the same cells wired as the conventional loop grow with a pole Q of -7.88, against -7.56 from the model, although their -3 dB bandwidth reads a clean +7.88.

### Planted fault of the model

`tests/faults/rz_shorted.patch` shorts Rz in the op-amp's schematic and in every drawn op-amp of the loop. The zero moves into the right half-plane, which the model's op-amp cannot follow, so the fit drops its zero (0 dB at 93.1 MHz against 212.7 MHz, the pair at 620 MHz with a Q of 1.98, at tt) while the transistor filter's Q rises. `signoff run` catches it by model_q: -13.95, -16.30, -11.07, -19.78 and -9.83% at tt, ss_cold, ff_hot, ss_hot and ff_cold (four of five outside the limit), with the model at Q 14.14 against 16.43 on transistors at tt (faults check of `signoff run signoff/novif.toml` at commit cbd7f9c, extracted blocks). Without the fault the model's error is -5.41% at tt (the model row above).

## Using it

You need ngspice, the SKY130 kit under `PDK_ROOT`, Python 3 with numpy, scipy and pytest (`make deps` installs them; the model bench fits with scipy), matplotlib for the plots, the datasheet and the long record (`make plotdeps`), OpenVAF for the Verilog-A model, Magic, netgen and KLayout's Python module for the drawn blocks, and `signoff`, the project's sign-off tool, which is installed on the project's machines and is not part of this repository. Only a run whose last line reads `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed is listed in `signoff/pending`.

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
| `make codes`, `make drift`, `make tone800`, `make ramp`, `make startup`, `make codestep`, `make supplies`, `make vcm` | the records of the table above |
| `make crossings` | the shortest bench of each block at the four crossing corners, recorded in `doc/crossings.rst` |
| `make opamp` | the op-amp in A3's load at the five corners: A0, unity-gain frequency, margin as a follower, excess phase at 5 MHz, supply current |
| `make plots` | the three plots of the results in `doc/` |
| `make model` | the model bench at the five corners: op-amp fit, summing-node capacitance, model Q against the extracted loop |
| `make record` | the long record of pole Q against GBW for both loops, `doc/record.csv` and `doc/q_against_gbw.png` |
| `make datasheet` | `doc/datasheet.md` and its plots from the last sign-off run, which runs first if there is none |
| `make gds` | every drawn block (op-amp, loop, bias, reference, buffer), novif_open and the IP under `build/gds`, and the IP's LEF under `build/lef`, each rebuilt when its script, the kit module or its cells change |
| `make picture` | the pictures of the drawn loop and of the drawn IP, copied into `doc/` |
| `make antenna` | Magic's antennacheck on every drawn block, failing on any violation; logs under `build/antenna` |
| `make trim-cell`, `make trim-check` | write `cells/novif_trim.spice` from its generator, or fail when the committed cell differs from what the generator writes |
| `make wireload`, `make wireload-check` | write `benches/wireload.inc` from the drawn loop's extraction, or fail when the committed wire loads differ from what the layout gives |
| `make extract` | each drawn block's extraction at `build/extracted/{block}.spice` (loop, buffer, bias, reference), the netlists that the benches simulate |
| `make core` | `make gds`, then `signoff run signoff/novif_loop.toml` |
| `make supplies` | each op-amp's and the follower's vdd and vss at rest at tt on the whole IP extracted with wire resistance, recorded |
| `make test` | the measurement tests, the trim-cell and wire-load checks, the antenna check, then `signoff run` on each configuration |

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

## Layout views

`make gds` writes the GDS of the IP (`build/gds/novif.gds`, top cell novif, 761.23 x 549.80 um, with its fill) and its LEF (`build/lef/novif.lef`). The LEF is a block with its pins at its edges and every other metal obstructed, metal5 and via4 over the whole block too, because full metal4 plates on vcm, r3n and s3 lie under it. en and trim5 to trim0 each carry the gate area of their buffer's first inverter (0.45 um2) as ANTENNAGATEAREA, so that the chip's flow can add a diode where its route to them is long. Every row of the datasheet runs on the extraction of the whole IP, with its fill.

The tile is finished: its own fill is tied to vss through the substrate, and no chip fill may be added over it. The tile carries no waffle-drop layer (see the failure record), so keep the chip's fill generator off the IP's area at the chip's level.

| Pin | Layer | Where |
|---|---|---|
| vdd, vss | met4, the 5 um rails | along the top, from the left edge |
| en, trim5 to trim0 | met2 | left edge |
| in, out, lp, vcm | met4 | bottom edge |

## Layout of the repository

| Folder | Contents |
|---|---|
| `cells/` | one hand-written SPICE subcircuit per block; `novif_trim.spice` is typed out by `novif_trim.py` beside it (`make trim-cell`) |
| `benches/` | ngspice decks of the benches, their shared fixture, and the wire loads of the drawn loop that schematic simulations include, typed out by `novif/wireload.py` |
| `novif/` | measurement code (numpy and scipy), the post scripts, the command benches (trim, wake, model), the op-amp and pole fits, the record writers, the datasheet generator and the plain-ngspice model check |
| `model/` | the Verilog-A biquad |
| `layout/` | the kit module `sky130.py`, one layout script per drawn block, the top level `novif_open.py` and the IP with its LEF writer `novif.py` |
| `tests/` | tests of the measurement code, their hand-written input cases, and the planted faults |
| `signoff/` | the locked limits, the six sign-off configurations (the filter, the whole IP on its schematic, the drawn loop with the buffer, the bias and the reference each alone, and the whole IP) and the pending list |
| `records/`, `crossings/` | configurations outside CI for the records and the crossing corners, each including `signoff/novif.toml`, and the whole IP with wire resistance for `make supplies` |
| `doc/` | the design review table, the record of design failures, the records of runs outside CI and the plots |
