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
             +--------------R_O1---------------|------------------+                   +--R_3-- vcm       |
                                               +-------------------- C2 ---------------------------------+

 novif_bias: beta multiplier, 10 uA --> ib1, ib2, ib3 (op-amps), ib4 (follower)
 novif_vref: divider, RC filter, follower, 20 pF --> vcm
 en --> enable buffer --> every power-down switch
 trim4..trim0 --> buffers --> C1, C2 and the two load dummies
```

A1 is the lossy inverting integrator and gives the bandpass output. A2 sums at its non-inverting input and closes the resonator through R_O1. A3 inverts lp and drives only C2. C1 and C2 are identical banks of 5 um MIM units with a 5-bit binary trim on the summing-node side. A1 and A2 each drive a third and fourth bank on the same code, so that every op-amp sees the same load as A3. R_3 raises the noise gain of A3 by what the trim switches and the op-amp inputs add on s1 and s2 (1/beta3 = 1/beta1 + 1/beta2), which keeps the compensation balanced. Every resistor is res_high_po and every designed capacitor is cap_mim_m3_1. The loop is drawn (see Drawn loop below), so its schematic carries no estimated wire loads any more, and the extracted loop brings the real ones.

## Results

Every figure below is from the schematic (transistor-level netlists with junction areas and, at the time, estimated wire loads of 15 fF on s1, s2 and s3 and 30 fF on the three op-amp outputs), made by `signoff run signoff/novif.toml` in `make test`, the run that CI repeats. The trim and wake benches search the code at each corner, and the other benches run at the typical code 12. signoff/novif.toml does not take the drawn loop yet, so the rows that the specification states on the extracted loop are still judged there on the schematic. The drawn loop's own figures follow in Drawn loop.

| Row | Limit | tt | ss_cold | ff_hot |
|---|---|---|---|---|
| f0 after trim (MHz) | 4.85 to 5.15 | 4.988 (code 12) | 4.910 (code 0) | 5.031 (code 30) |
| f0 error before / after trim (%) | | -0.24 / -0.24 | -21.5 / -1.81 | +30.8 / +0.61 |
| Q after trim | 11.5 to 17 | 14.14 | 12.72 | 15.24 |
| Q at typical | 13 to 15 | 14.14 | | |
| Q over 30 mismatch samples | 11.5 to 17 | 12.47 to 16.76 | | |
| Gain of the 5 MHz tone (dB) | 21.9 to 23.9 | 22.82 | | |
| Gain after trim and wake-up (dB) | 19.5 to 25 | 22.84 | 21.05 | 23.33 |
| Wake-up to within 1 dB (us) | at most 10 | 3.2 | 2.8 | 0.4 |
| Bias current after a 0 V ramp (uA) | at least 4 | 10.0 | 7.32 | 13.5 |
| Phase margin, A1 (deg) | at least 55 | 91.8 at 123 MHz | 99.2 at 105 MHz | 85.6 at 136 MHz |
| Phase margin, A3 own loop (deg) | at least 55 | 75.5 at 294 MHz | 80.3 at 293 MHz | 88.8 at 266 MHz |
| Phase margin, integrator-inverter loop (deg) | at least 45 | 66.8 at 53.9 MHz | 71.2 at 41.9 MHz | 59.2 at 68.2 MHz |
| Phase margin, follower (deg) | at least 55 | 88.2 at 0.48 MHz | 88.4 at 0.41 MHz | 88.0 at 0.58 MHz |
| Supply current (mA) | at most 7 | 4.47 | | |
| Power-down current (uA) | at most 2 | | | 0.99 |
| Input-referred noise at 5 MHz (nV/rtHz) | at most 40 | 38.4 | | |
| THD at 400 mVpp (%, stretch) | below 1 | 0.50 | | |
| Trim span (%) | at least 25 | 26.07 | 26.06 | 26.10 |
| Largest trim step (%) | at most 1.7 | 1.682 | 1.682 | 1.685 |
| Largest w0 Ron C of a bit (mrad) | at most 5 | | 3.83 | |
| Model Q against transistors (%) | -10 to 10 | not built | | |

Each margin is the smaller of the two ends of the trim range (codes 0 and 31), read at the last falling 0 dB crossing above 20 MHz, and each of the three resonator loops has one falling crossing there. Every return ratio that encloses the resonator also crosses 0 dB near f0, which is why the lower crossings are skipped. The figures that are still missing, and the parts not built yet, are listed in `signoff/pending`, which CI prints.

The op-amp, in the load of A3 (5 kOhm and 3.5 pF) and biased from `novif_bias`, gives these figures in `make opamp` on the schematic:

| Figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| A0 (dB) | 70.9 | 71.0 | 69.2 |
| Unity-gain frequency (MHz) | 211 | 195 | 204 |
| Margin as a follower (deg) | 73.9 | 83.0 | 70.9 |
| Lag beyond 90 degrees at 5 MHz (deg) | 1.32 | 0.26 | 1.85 |
| Supply current (mA) | 1.46 | 1.12 | 1.92 |

No bench measures the zero, the second pole and the pole of Rz against the plan's 1.0, 2.5 and 8 GBW yet. That waits for the op-amp fit of the model and is listed in `signoff/pending`.

![Response after trim at the three corners](doc/trimmed_response.png)

![Return ratio of the integrator-inverter loop](doc/loop_return_ratio.png)

Both plots are drawn by `doc/plot.py` from the trim and stb benches on the schematic (`make plots`, which needs matplotlib). The second shows the return ratio of the integrator-inverter loop at code 31, where its margin is smallest. It rises through 0 dB near f0, where the resonator sits inside the loop, and falls through 0 dB again between 42 and 68 MHz.

## Drawn loop

`layout/novif_loop.py` draws novif_loop with klayout.db from the kit's layers, and `make core` writes `build/gds/novif_loop.gds` and `build/gds/novif_opamp.gds`, saves the picture below and runs `signoff run signoff/novif_loop.toml`. That configuration checks the loop against the kit's KLayout deck and Magic's full rules, matches it in netgen, extracts it with Magic (capacitance only) and simulates the ac bench on the extracted loop.

![The drawn loop](doc/novif_loop.png)

The three op-amps sit in a row at the top in one orientation, A1, A3 and A2 from the left, so that A3 is in the middle. Each op-amp draws its current copies (bias diode, tail, output sink and cascode replica sink) from one 10 um x 2 um unit on a common-centroid grid of finger pairs, with the diode's pairs in the middle and a dummy finger at both ends of every row. The sinks' drain strips carry metal1 only over their lowest micrometre, where out leaves, so that the output faces the nb gates on li alone. The four trimmed banks form one array of 5 um MIM units with a ring of dummy units around it. C1 and C2 take the eight middle rows in the order C1 C2 C2 C1 C2 C1 C1 C2, the load dummies take four rows above and four below, and within each bank every bit's units are placed symmetrically about the middle column. Each bank has 44 fixed units and one spare unit, which faces bit 0 across the bank's centre and is tied like the dummies.

Each row shares one metal3 strip as the bottom plate of its bank (out, x3c or lp). Every top plate is contacted by a 0.33 um metal4 pad over a single via3 near one edge of its unit. The rows alternate, so that each gap between two rows holds either the summing-node straps of both rows or the plate lanes of both rows. A fixed unit's pad joins a 0.3 um metal4 strap in its summing gap, 2.65 um clear of the strips, which runs to a metal3 island beside the array and on to the bank's sum bus on metal1. A plate gap holds metal1 lanes at a pitch of 0.9 um that alternate between vss and the row's bit tracks, so that every bit track has vss on both sides and no strip above it. A bit unit's pad is carried on metal4 across the nearer lanes and dropped onto its own track. The tracks and the vss lanes run out to metal2 buses beside the array, where a vss shield lies between every two plate buses. Each bank's switches and ties sit beside the array on the side of its summing node. Every switch takes its sum strips out on metal1 at the top of its fingers and its plate strips at the bottom, and the two strips meet on li only.

The 1.41 um resistors (R_K, the 14 R_Q segments, R_O1, R_O2, R_a, R_f and R_3 as four segments of 27.5 um) are one interleaved array with a dummy at each end. The three R_3 legs are serpentines of about 20 um segments in a 0.35 um array with their switches on the s3 side. C_a and C_f have their bottom plates on lp and x3f, and C_3 on vss. Every block reaches the op-amps through one channel of metal2 tracks, in which s1, s2 and s3 each have a track with two empty tracks on either side.

Note that Magic counts metal4 over capm as metal4-metal3 overlap (84 aF/um2) on top of the MIM device, although capm screens it in silicon. A full 5 um top plate would add 2.6 fF to every unit, and the 0.33 um pad adds about 0.15 fF. The op-amp's Cc, C_a, C_f and C_3 keep their full metal4 plates, so their extracted values still carry that term (about 94 fF across each Cc and 25 fF across each of C_a and C_f).

| Figure | Value |
|---|---|
| Size | 554 um x 520 um |
| DRC (KLayout deck and Magic's full rules) | no errors |
| LVS (netgen) | match |
| Extracted wiring capacitance, all nets | 7.78 pF |

| Net | Extracted capacitance (fF) | Largest parts (fF) |
|---|---|---|
| s1 | 193 | vss 99, out 20, C1 bit 4 plate 12, s2 8 |
| s2 | 166 | vss 86, x3c 15, C2 bit 4 plate 12, s1 8 |
| s3 | 122 | vss 36, x3f 25, lp 25, vcm 5 |
| out | 433 | vss 311, s1 20 |
| lp | 536 | vss 222, A2's z 94, A2's nb 71 |
| x3 | 272 | A3's z 94, A3's nb 71, vss 59 |

The capacitance from s1 to out and from s2 to x3c lies across C1 and C2, and that from s3 to lp and x3f across C_a and C_f, so neither loads its summing node. What a bit's switch and wiring add between its plate and the summing node lies across the bit while it is off. Two plates of one bank that couple lie across C1 or C2 whenever one bit is on and the other off, which makes the steps uneven, and a plate's coupling to the bank's top lies across the bank while its bit is on. A plate's capacitance to vss lands on the summing node only while its bit is on, and the R_3 legs follow it. The cuts so far brought these figures down as follows, on `signoff extract signoff/novif_loop.toml novif_loop`:

| Extracted coupling (fF) | Full top plates, sum under the strips | Pads, sum straps in their own gaps | Shielded plate lanes |
|---|---|---|---|
| s1 to out | 157 | 50 | 20 |
| s2 to x3c | 155 | 44 | 15 |
| s1 to the five C1 bit plates | 104 | 30 | 27 |
| s2 to the five C2 bit plates | 94 | 27 | 25 |
| sum to plate, per switch finger of bit 4 | 1.7 | 0.43 | 0.37 |
| op-amp output to nb | 97 | 71 | 71 |

The plate lanes replaced bit tracks that ran side by side under each row's strip. They change the plate couplings as follows, where a row that names no bit sums every pair or every plate of the bank:

| Extracted plate coupling (fF) | C1 before | C1 after | C2 before | C2 after |
|---|---|---|---|---|
| Bit 3 plate to bit 4 plate | 33.7 | 1.2 | 34.1 | 0.9 |
| Bit 2 plate to bit 3 plate | 25.9 | 1.2 | 26.3 | 0.8 |
| Bit 1 plate to bit 2 plate | 12.5 | 1.3 | 12.6 | 0.9 |
| Plate to plate, all pairs | 82.4 | 6.5 | 84.4 | 4.8 |
| Plates to the top (out or x3c) | 78.6 | 27.4 | 70.1 | 18.8 |
| Plates to vss | 97.2 | 267.9 | 89.7 | 265.5 |

The plate-to-plate sums of the load dummies D1 and D2 fell from 109 and 106 fF to 4.9 and 4.2 fF.

Only what lies across C1 and C2 at code 0 sets f0 at the low end of the trim range, where every plate is tied to the top, so the plate lanes hardly move it. The wider summing gaps and the smaller pads took 29 fF off s1 to out and 29 fF off s2 to x3c, which brought the trimmed f0 at ss_cold to 4.856 MHz with 44 fixed units. The bank bench `signoff sim signoff/novif.toml bank --corner tt,ss_cold,ff_hot` gives:

| Bank bench on the schematic bank | Limit | tt | ss_cold | ff_hot |
|---|---|---|---|---|
| Trim span (%) | at least 25 | 26.05 | 26.05 | 26.05 |
| Largest trim step (%) | at most 1.7 | 1.681 | 1.681 | 1.681 |
| Largest w0 Ron C of a bit (mrad) | at most 5 | 0.73 | 3.85 | 0.42 |

`signoff sim signoff/novif.toml trim --corner tt,ss_cold,ff_hot` on the extracted loop gives:

| Trim search on the extracted loop | tt | ss_cold | ff_hot |
|---|---|---|---|
| f0 at code 12 before trim (MHz) | 4.926 | 3.888 | 6.442 |
| Code after trim | 11 | 0 | 30 |
| f0 after trim (MHz, limit 4.85 to 5.15) | 5.003 | 4.856 | 4.978 |
| Q after trim | 14.50 | 13.38 | 14.95 |

Note that ss_cold sits at code 0 only 0.12% inside its limit. With 43 fixed units the same search gives 4.959 MHz at code 0 for ss_cold and 4.978 MHz at code 31 for ff_hot, but the largest step grows to 1.709%, which misses its limit.

The plate lanes added about 95 fF to s1 and to s2 at the typical code, which raised Q at code 12 at tt from 14.8 to about 16 with R_3 at 154 um. R_3 is therefore 110 um long, and its legs (w = 0.35) are 98, 106 and 212 um, which holds Q within 0.5% across the codes. Leg 3 is nearly as strong as leg 4, because the tracks of bits 3 and 2 carry more capacitance to vss than their share of the switches. Note that the schematic alone, without the drawn wiring, now gives Q = 12.55 at code 12 at tt. `signoff sim signoff/novif.toml ac --corner tt --samples 0 --at code=0,12,31` and the same bench at the three corners give:

| Q of the extracted loop | tt | ss_cold | ff_hot |
|---|---|---|---|
| Code 0 | 14.09 | | |
| Code 12 (limit 11.5 to 17, at tt 13 to 15) | 14.12 | 13.17 | 15.07 |
| Code 31 | 14.18 | | |
| Code 12, 30 mismatch samples | 13.53 to 14.91 | 12.68 to 14.07 | 14.33 to 15.77 |

`signoff sim signoff/novif.toml stb --corner tt,ss_cold,ff_hot` on the extracted loop gives these margins, each the smaller of codes 0 and 31 as above.

| Phase margin on the extracted loop (deg) | Limit | tt | ss_cold | ff_hot |
|---|---|---|---|---|
| A1 | at least 55 | 86.4 at 104 MHz | 92.6 at 121 MHz | 80.5 at 115 MHz |
| A3 own loop | at least 55 | 62.5 at 215 MHz | 68.1 at 212 MHz | 68.1 at 200 MHz |
| integrator-inverter loop | at least 45 | 60.1 at 50.8 MHz | 65.1 at 40.1 MHz | 51.7 at 63.5 MHz |
| follower | at least 55 | 88.2 at 0.48 MHz | 88.4 at 0.41 MHz | 88.0 at 0.58 MHz |

The return ratio of A3's own loop crosses 0 dB twice above 50 MHz on the extracted loop, and the margin is read at the last falling crossing.

Note that signoff reports the Q row as met on the schematic and fails it, because the ac bench also needs novif_bias and novif_vref, which have no layout. The row is listed in `signoff/pending` for that reason.

## Using it

You need ngspice, the SKY130 kit under `PDK_ROOT`, Python 3 with numpy and pytest (`make deps` installs both; scipy is not needed yet), and `signoff`, the project's sign-off tool, which is installed on the project's machines and is not part of this repository. Only a run whose last line reads `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed is listed in `signoff/pending`.

```
make typ     # AC sweep and 5 MHz tone at typical: f0, Q, peak gain, tone gain and THD
make test    # unit tests, then signoff run on every configuration in signoff/
```

| Target | What it runs |
|---|---|
| `make typ` | the ac and tone benches at tt |
| `make corners` | ac, tone and the trim search at tt, ss_cold and ff_hot |
| `make mc` | the ac bench over 30 fixed-seed mismatch samples at tt |
| `make trim CORNER=ss` | the trim search at one corner (tt, ss or ff), printing the f0 error before and after |
| `make opamp` | the op-amp in A3's load at the three corners: A0, unity-gain frequency, margin as a follower, excess phase at 5 MHz, supply current |
| `make plots` | the two plots in `doc/` |
| `make gds` | the drawn loop and op-amp under `build/gds`, and `doc/novif_loop.png` |
| `make core` | `make gds`, then `signoff run signoff/novif_loop.toml` |
| `make test` | the measurement tests, then `signoff run` on each configuration |

The results of each target are in `build/`, one folder per target, with each run's deck and log.

## Pins

| Pin | Direction | Function |
|---|---|---|
| vdd, vss | supply | 1.62 to 1.98 V |
| en | input | active high, CMOS levels; low powers everything down |
| trim4 to trim0 | input | capacitor trim code, trim4 the MSB; each step adds 1.68% of the mid-scale capacitance, so a higher code lowers f0 |
| in | input | signal input, driven from 1 kOhm nominal |
| out | output | bandpass output, at vcm, for a load of 10 kOhm and 0.5 pF |
| lp | output | lowpass output of A2 |
| vcm | output | mid-rail reference, for gates only |

## Layout of the repository

| Folder | Contents |
|---|---|
| `cells/` | one hand-written SPICE subcircuit per block; `novif_trim.spice` is typed out by `novif_trim.py` beside it |
| `benches/` | ngspice decks of the benches, and their shared fixture |
| `novif/` | measurement code (numpy), the post scripts and the two command benches (trim, wake) |
| `layout/` | the layout script of the loop and its op-amp |
| `tests/` | tests of the measurement code, their hand-written input cases, and the planted faults |
| `signoff/` | the locked limits, the sign-off configuration and the pending list |
| `doc/` | the design review table and the record of design failures |
