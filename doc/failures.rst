Design failures
===============

Each entry is a failure met while the first transistor-level filter was built, with its cause and the fix. Figures are from the schematic. Block-level figures come from development decks around one cell, run at the corner named, and filter-level figures from the project's benches on the earlier netlist.

Op-amp gain short of 70 dB
--------------------------

The plain two-stage op-amp, with its nfet_01v8_lvt pair at L = 0.5 um, gave 56.0 dB at tt and 52.1 dB at ff_hot into 5 kOhm and 3.5 pF. The pair alone gives about 39 dB at that length, and the 5 kOhm load holds the second stage near 22 dB. Cascoding only the NMOS side reached 70.5 dB but needed a long mirror whose pole cut the crossover. Both sides of the first stage are now cascoded, with a short PMOS mirror. ``make opamp`` gives 70.9 dB at tt, 71.0 dB at ss_cold and 69.2 dB at ff_hot.

Power-down leakage of the op-amp and the reference
--------------------------------------------------

With its gate pulled to vdd, the lvt output driver of the op-amp still leaked 1.07 uA at ff_hot, and the divider switch of the NMOS cascode bias leaked 94 nA at minimum length. A wide pfet_01v8 switch now stacks the driver off, and the divider switch is 0.5 um long. In the reference, a 0.15 um PMOS divider switch leaked about 0.3 uA at ff_hot, and it is now 0.25 um long. The supply bench gives 0.99 uA in power-down at ff_hot for the whole filter.

Reference too slow to wake
--------------------------

The plain follower took 4.9 us at ss_cold to bring vcm within 1 mV of final, against 2.5 us in the wake-up budget. It slews 20 pF at about 0.3 V/us there, its pair conducts only once the filter node passes about 0.6 V, and the 25 kOhm, 10 pF input filter alone needs 1.7 us. A window that opens when enable rises now shorts the upper divider segments and ties vcm to the filter node, and it closes after a time set by a copy of the bias current. A first version of the window pulled the filter node down by about 100 mV through skew between its two switches, so the timer ramp is squared by four inverters. vcm now settles in 1.79 us at ss_cold.

Q of 19.4 in the first filter
-----------------------------

The first ac run of the whole filter at tt gave Q = 19.4 against 13 to 15. Three causes were separated by swapping parts for ideal ones:

- The trim switches hang their gate and junction capacitance on the summing nodes s1 and s2, about 325 fF at code 12, or 0.11 of C. That raises the real part of the noise gain of A1 and A2 and adds lag that A3 does not cancel. With ideal capacitors in place of the banks, Q fell from 18.4 to 16.0.
- The op-amp lags a little more than an integrator at 5 MHz, which raised Q from 14.0 with single-pole models to 16.0. The present cell lags by 1.3 degrees more than an integrator there at tt (``make opamp``).
- The two load dummies added about 1.0 to Q by loading A1 and A2.

The switches are now at the minimum length of 0.15 um and 1.4 times as wide, which gives a little less on-resistance at ss_cold (w0 Ron C of 3.83 mrad against 4.46) with 0.6 of the gate area. R_3 (22.5 kOhm from s3 to vcm) raises the noise gain of A3 by what s1 and s2 add, which restores 1/beta3 = 1/beta1 + 1/beta2. Q is now 14.14 at tt. The parasitic on s1 and s2 grows with the code while R_3 is fixed, so Q falls to 12.72 at ss_cold (code 0) and rises to 15.24 at ff_hot (code 30).

Integrator-inverter loop margin at ff_hot
-----------------------------------------

With the first compensation (Cc = 1.82 pF, Rz = 0.97 kOhm, second stage 0.94 mA) the integrator-inverter loop had 39.5 degrees at ff_hot with the trim at code 30, where C2 is largest. Cc is now 2.2 pF, Rz 1.08 kOhm and the second stage 1.2 mA, which gives 59.2 degrees at ff_hot at the worse of codes 0 and 31.

Loop crossing below 50 MHz at ss_cold
-------------------------------------

The stability bench first read each resonator loop above 50 MHz, as planned. At ss_cold the integrator-inverter loop crosses 0 dB at 41.9 MHz, so the bench found no crossing there and failed. The bench now reads above 20 MHz, which still skips the crossings near f0 at every code and corner.

Ringing in the supply and start-up benches
------------------------------------------

With ngspice's default trapezoidal integration, the supply current rang by about 10 uA once the large capacitors floated in power-down, and the mirror currents of the start-up bench rang by about 0.5 uA for 60 us after the fast ramp. Both benches read averages or end values, which such ringing can move. Both now integrate with gear, which leaves clean waveforms. The figures stayed the same, 0.99 uA in power-down at ff_hot and 7.32 uA after the ramp at ss_cold.

Off-plate ties left the operating point on stepping
---------------------------------------------------

Each off plate is now tied to the top of its own bank, and the typical operating point puts every off plate within 5 mV of its bank's top. The ac bench at tt still failed both gmin steppings and converged only by source stepping, so the plates were not the cause. These attempts to reach the operating point directly were made:

1. Nodesets at mid-rail on the loop's ports and summing nodes, on the enable buffer and on the bias outputs made no difference.
2. Newton, started from all nodes at 0 V, stalls in the op-amps' first stages. Nodesets of x1 and d1 in each op-amp converge directly at tt, but only at their solved values (within about 5 mV).
3. Nodesets of every first-stage net of the three op-amps (tail, c1, c2, x1, d1, p1, p2), named both as in the schematic and as in the extracted loop, converge directly at tt on the extracted loop but not at ss_cold or ff_hot. Scaling them with the supply failed, because signoff's ngspice rejects an expression in a nodeset and a ``.if`` block around them broke the kit's model parameters.

After the bias match and the new return of R_3, the ac, noise and tone benches converge by dynamic gmin stepping with no source stepping at the three corners, on the extracted loop. In the stb bench at ff_hot and code 31, eight of the sixteen operating points (four with the present drawn loop) still fail gmin and source stepping and fall back on ngspice's transient. A plain ngspice run of the same deck with gmin lowered to 1e-13 S converges all sixteen by gmin stepping and gives the same margins (pm_loop 51.64 degrees in both), so the fallback lands in the normal state.

A fourth attempt located the stall rather than the plates or the bias. A plain ngspice run of the ac deck at ff_hot with ``itl1`` raised from 100 to 500 and to 2000 Newton iterations still went to dynamic gmin stepping. The op-amp bench (one op-amp in unity feedback at DC) and the drawn loop alone with ideal bias currents and an ideal vcm (``benches/loop_ac.sp``) both need gmin stepping at tt, so Newton from 0 V stalls inside the op-amp, with no help from the bias block's start-up or the trim banks. A ``.option gmin=1e-13`` in the stb deck under ``signoff sim signoff/novif.toml stb --corner ff_hot --samples 0`` (extracted loop) still left four of the sixteen operating points on the transient fallback (the four voltage injections at code 31, each right after a run that converged), with pm_loop 51.73 against 51.72 degrees without it, so the option was not kept. ``signoff/pending`` lists the operating point as unmet.

Op-amp current copies matched by area
-------------------------------------

The first cut of the matched mirror made the output sink one 1200 um device at L = 2 um. A plain ngspice run stopped with "could not find a valid modelname" because the width is outside the nfet_01v8_lvt bins, while signoff's ngspice accepted it. The sink is now two devices of 600 um. The larger gate area on nb also halved the coupling of the output into nb through the sink's Cgd, which had added lag near f0, so Q at the typical code fell from 14.14 to 13.49. R_3 was lengthened from 126 um to 154 um to bring it back to 14.1. The L = 2 um sink also lowered the second pole, and pm_a3 fell from 75.5 to 62.7 degrees at tt. A sink at L = 1 um gave 73.9 degrees back but dropped the unity-gain frequency from 214 to 179 MHz and pm_loop at tt from 64.6 to 59.1 degrees, so it was not taken.

Start-up pull-up outside its model bin
--------------------------------------

The 0.42 um x 20 um start-up pull-up has Pclm near zero in its bin, and negative at ss in the nominal deck, not only in mismatch sample 3. Two 0.42 um x 10 um devices in series replace it, and a plain ngspice run of the startup bench gives no Fatal line.

R_3 legs in subthreshold at ss_cold
-----------------------------------

The switches of the code-switched legs of R_3 were first 1 um wide. With the source at vcm and body effect, their threshold at ss_cold is 0.84 V against 0.81 V of gate drive, so each switch gave about 38 kOhm there against 2.1 kOhm at ff_hot, and Q at ss_cold fell from 13.53 at code 0 to 13.40 at code 31. The switches are now 4 um wide in two fingers, with s3 on the shared middle strip.

C_a and C_f drawn with the bottom plate on s3
---------------------------------------------

The first repair changed the comment of C_a and C_f but left their terminals in the old order, so the netlist still put the metal3 bottom plates on s3. The schematic simulation cannot see the order. It was found while the loop was drawn, because LVS compares the plates of a MIM in order. Both are now netlisted with s3 first, as the top plate.

Extracted capacitance across the trim banks
-------------------------------------------

The first drawn loop gave f0 = 4.52 MHz at code 12 at tt against 5.005 MHz on the schematic, so the 5 MHz tone read 13.3 dB and trim ended at 4.54 MHz at ss_cold. Removing groups of extracted capacitors from the ac deck located the cause: s1 to out (157 fF) and s2 to x3c (155 fF), which lie across C1 and C2, the summing-node straps beside each switch finger (1.7 fF per finger), and the bit plates' tracks, which ran side by side under the strips so that neighbouring plates coupled by up to 34 fF. A plate coupling lies across the bank whenever one of the two bits is on and the other off, which also made the steps uneven (0.9% and 2% around code 12). The unit top plates are now contacted by small pads, the summing-node straps run in their own gaps, and every bit track has a vss lane on both sides. s1 to out fell to 20 fF and the plate pairs to about 1 fF. A first re-centring at 41 fixed units reached 5 MHz but made the largest step 1.77%, above 1.7%, so the bank is back at 44 units and the 10 kOhm units are 1% shorter, which moves f0 up at every corner.

Q above 15 on the extracted loop
--------------------------------

The shielded plate tracks nearly tripled each plate's capacitance to vss, which lands on the summing node while its bit is on, and the wiring added about 100 fF to vss on s1 and s2. With R_3 at 154 um, Q at code 12 rose to about 16 on the extracted loop. R_3 is now 110 um, and the legs (98, 106 and 212 um) are no longer binary, because bits 3 and 2 add more capacitance to vss through their tracks than their share of the switches. The schematic alone now gives a lower Q (12.55 at code 12 at tt), since R_3 is set against the drawn wiring.

Model Q 10% low with two real op-amp poles
------------------------------------------

The first op-amp model of the Verilog-A biquad had A0, GBW, a zero and two real poles above it. Fitted to the op-amp bench from 1 kHz to 1 GHz, the two poles merged at 383 MHz, and the fit still left the model 2 degrees ahead of the transistors at 5 MHz, with the gain 3.5% too high between 1 and 10 MHz. The model's Q then missed the extracted filter by -9.85% at tt (model bench at tt, with that form). The open-loop gain holds two features that the form cannot follow: a pole-zero doublet near 6.5 MHz, where the output reaches the bias node nb through the sinks' Cgd, and a complex pair at 376 MHz formed by the second pole and the Rz pole. The model now has both, the fit ends at 600 MHz, and its misfit fell from 0.043 to 0.003 rms. model_q reads -4.16% at tt. The figure is sensitive because the balance that R_3 holds is set at f0, where a degree of op-amp phase moves the model's Q by a few percent.

Q near 16 after the range bit
-----------------------------

With the range bit, the fixed part fell from 44 to 38 units and the banks grew to 23 columns, which raised the extracted wiring on s1 and s2 to 225 and 193 fF (193 and 166 fF before). The typical code also changed from bits 3 and 2 to the range bit and bit 1, so a different set of R_3 legs was on. With R_3 and its legs as they were (110, 98, 98, 106 and 212 um), Q on the extracted loop at tt read 15.99, 15.83 and 14.60 at codes 0, 34 and 63, and 15.61 at ff_hot in the loop's own bench. R_3 and each leg were then scaled in a copy of the extracted netlist, one ac run at tt per setting, and redrawn at 79.2 um for R_3 and 70.6, 127.4, 169.6 and 275.6 um for the legs of bits 5 to 2, which gave 14.01, 14.00 and 13.98 at codes 0, 34 and 63 on the redrawn loop. Bits 1 and 0 have no leg, so Q still rises by up to about 0.3 within each group of four codes (``make codes``).

Switch tap beside a vss lane
----------------------------

The first drawing of the larger bank put one switch's vss tap 0.105 um from a vss lane at the bus, which KLayout's deck flags as a metal1 spacing error although both shapes are vss. The lane and the tap are now joined on metal1.

A3's own margin at cold and high supply
---------------------------------------

At code 0, A3's own loop kept 48.2 degrees at ff_high_cold, 48.0 at fs_high_cold and 53.5 at ff_cold, against 55, with its crossing at 229 to 279 MHz, on the pair of the second pole and the Rz pole. Rz sets both sides of the trade. At ff_hot and code 31 the integrator-inverter loop needs the lead of the zero, and Rz is at its smallest there (0.95 kOhm, res low). These attempts were made on the extracted loop, each read at code 0 at ff_cold, ff_high_cold and fs_high_cold for pm_a3 and at code 31 at ff_hot for pm_loop:

1. A triode lvt pfet in place of the poly, biased from a replica of the driver (two 1 um diodes at the driver's density, from the driver's source, on one 10 uA sink copy). Its gate needs vdd - 2 Vsg6, and on the schematic loop it fell to 13 mV at ss_cold and 57 mV at ss_hot, where Rz reached 737 kOhm and 5.0 kOhm. Even with headroom, Rz times gm6 read 10.3 at ff_cold and 7.7 at ff_hot, because the narrow replica settles 25 to 40 mV above x1. A pfet at the level of x1 cannot be turned on at 1.62 V and -40 C, and 1/gm6 itself moves only from 134 Ohm at ff_cold to 159 Ohm at ff_hot. Such a device beside the poly would need the poly 1.37 times longer to hold ff_hot, which the ss corners, where the device is off, would then see whole. It was not simulated in the stb bench.
2. A shorter poly, 2.8 um long (0.92 kOhm at tt), gave 79.9, 74.2 and 73.7 degrees but pm_loop fell from 51.7 to 44.2 degrees. At 2.1 um pm_loop fell to 35.8.
3. The 2.8 um poly with Cc of 36 um x 36 um, which holds the zero, gave 91.0, 77.3 and 77.7 degrees with pm_loop at 51.75. GBW fell by about 16%, and f0 at code 12 fell by 1.2% (4.968 to 4.909 MHz at tt, 3.921 to 3.874 MHz at ss_cold), which would take f0 after trim at ss_cold (4.897 MHz at code 0) below 4.85 MHz.
4. An output sink 20% stronger (two 720 um devices on a 14-column grid) lowered pm_a3 to 52.1, 45.9 and 45.6 degrees, with pm_loop at 54.5. The gain plateau above the zero grows with gm6, so the crossing rose.
5. The poly in parallel with an nfet (gate on en) and an lvt pfet (gate on enb). At 4.8 um of poly with devices of 1.1 um and 1.8 um, pm_a3 was 57.6, 59.4 and 53.4 degrees with pm_loop at 52.2. With 5.1 um, 1.1 um and 2.55 um it was 61.4, 68.4 and 63.9 with pm_loop at 51.0, but pm_a3 at tt fell from 62.5 to 55.4, because the pfet is nearly off at 1.8 V and the longer poly raises Rz there. With 5.4 um, 1.4 um and 2.7 um pm_a3 at tt was 56.2. With 4.65 um, 1.15 um and 1.9 um pm_a3 was 62.5, 64.9 and 58.3, with 60.6 at tt and pm_loop at 50.7.

The poly is now 4.7 um long, beside an nfet of 1.15 um and an lvt pfet of 2 um, both 0.5 um long.

Wide supply track on the gate pads of the enable switch
-------------------------------------------------------

The output stage's rows were given 1.2 um met2 tracks for vdd, the driver's source and out. With vdd in the top slot, its track reached 0.35 um above the diffusion and ran over the met2 pad that lifts the enable switch's gate bar to its enb column, and LVS found vdd and enb shorted. vdd now takes the second slot and every wide track stays inside the diffusion.

Antenna violations left on metal1 after the diodes
--------------------------------------------------

With a diode at the foot of each inverted-bit bus, Magic's antennacheck still found t0b at 464 and t3b at 402 against 400 on metal1 (``make antenna`` before commit c787a3c). The tie gates met their buses on long metal1 strips, and in manufacture those strips reach the gate before metal2 joins them to the diode. The tie gates now rise to metal3 at the device and run to their buses on metal3, which joins them to the diode at the same step, and the loop has no violation. The first diodes, 1 um on a side in two staggered rows, also broke nsdm spacing (0.35 um against 0.38), and they are now 0.7 um on a side.

Notch between two vss stubs in the channel
------------------------------------------

The legs' ring return and A2's vss stub landed 0.7 um apart in the channel under the op-amps. The track check took two stubs of one net as harmless, but both DRC decks flagged the 0.25 um gap between them (met3.2) and, once filled, the two vias on one track (via2.2). Stubs of one net that run side by side are now joined by a fill, with one via for both, and the return moved to the ring's other corner.

Corner gap in the ptap ring
---------------------------

The side strips of a ptap ring centre their contacts, so for some ring heights their metal1 ended 0.1 um short of the top and bottom strips, under met1.2 (first seen on a 49.2 um ring in the bias). The side strips' metal1 now runs into the corners.

Drawn bias current 8% below its schematic
-----------------------------------------

The first drawing of the bias placed xwide (20 um, one finger in the schematic) as four 5 um fingers in common centroid with the 5 um reference device. LVS merges parallel fingers, but the models treat a 5 um finger differently from a 20 um one, and the extracted bias gave 9.18 uA at tt against 9.99 on its schematic (startup bench on the extracted bias as first drawn, before commit 1b92552, 6.49 against 7.31 uA at ss_cold). xwide is now one 20 um finger beside the reference device, and the extraction gives 9.986 uA at tt, within 0.05% of the schematic at every corner (``signoff run signoff/novif_bias.toml`` at commit e6f6771).

Latch-up and implant spacing in the new blocks
----------------------------------------------

Three rules failed on the first drawings of the bias, the reference and the buffer, and each was mended in its script:

- LU.2 and LU.3 (Magic): narrow nfets of the reference's timer had no tap within 15 um, and the bias's 20 um pfet fingers had an n tap only below them. Each narrow row now sits between rows with taps, and the bias pfets have a second n tap above their gate tracks.
- psdm.1 (KLayout, 0.38 um): the implants of a row tap and of the ring came within 0.34 and 0.09 um. The tap was moved in the bias, and the gap is filled with psdm in the buffer.
- capm.11 (Magic, 1.34 um): the bottom plate of the reference's 20 pF MIM came within 1.0 um of the 10 pF MIM's plate. The gap between them is now 4 um.

Model fit on the extracted op-amp
---------------------------------

With the op-amp's own extraction given to the benches that run it alone, the model's fit of the op-amp ran on the drawn op-amp, and model_q read -9.99% at ss_hot against its limit of -10 to 10 (one ``signoff run signoff/novif.toml`` on the working tree of that drawing, not committed). Under the planted rz_shorted fault the fit then returned an infinite figure, so the fault check ended in an error instead of catching the fault. The cause was not isolated. The op-amp alone (the opamp bench, and the model's fit) takes its schematic again, and the op-amp inside the loop stays drawn and extracted for every row.

Supply ports on the channel
---------------------------

The first rc extraction of the redrawn loop gave vss 40.0 to 43.5 mV at the three op-amps' output sinks at rest at tt, with vdd at 1.7884 to 1.7910 V (the supplies bench on the loop extracted with wire resistance, before commit e6f6771, not recorded). The vss and vdd labels sat on the channel tracks under the op-amps as well as on the met4 rails, so the extraction could take the channel as each supply's port, and the sinks' current reached it through the columns and the channel's tracks instead of the rails. The supplies are now labelled on their rails alone, where the top level will feed them, and the record (``make supplies`` at commit 6e8289d) gives vss 6.5 to 8.8 mV at the sinks.

Buffer leakage above its schematic
----------------------------------

With the buffers extracted, the power-down current at ff_hot rose from 1.148 to 1.368 uA (supply bench at ff_hot without mismatch, at commit 66400ea, with and without the buffers' layout key; within the limit of 2 uA). The buffer's second stage is drawn as two 1 um nfet fingers and two 2 um pfet fingers, and the schematic wrote it as one 2 um nfet and one 4 um pfet. LVS merges parallel fingers, but the kit's model of two 2 um pfets leaks 47 nA more than one 4 um pfet at ff, 1.98 V and 85 C when the buffer's input is low (a one-buffer ngspice deck at the same commit, not kept), and five buffers have their input low in power-down (enable and the four trim bits that are 0 at code 34), about 0.24 uA in all. The schematic now writes the second stage as its two fingers, and the same bench with no block extracted gives 1.365 uA on the tree committed as 4d3a3f6, against 1.368 with the buffers extracted.

Supply risers through the other rail
------------------------------------

The first drawing of the top level (``layout/novif_open.py`` before its first commit) shorted vdd to vss, which LVS reported as "the ports vdd and vss are shorted" (``signoff run`` with DRC and LVS on novif_open in a configuration outside the project). Each vdd riser from a buffer or the bias climbs on metal3 under the metal4 vss rail to the vdd rail above it, and the first riser helper filled the whole riser with via3 cuts, so every riser also met the vss rail. The same helper left 2759 via3 cuts with no metal4 above them. Each riser now takes via3 only where it lies under its own rail (``to_rail`` in the script), and LVS and both DRC decks pass.

First DRC of the top level
--------------------------

The same first drawing had spacing and enclosure errors in both decks, each mended in the script: the trim buffers' vdd pads sat 0.06 um from the pfet strips' metal1 (m1.2), and now land on the second column's vdd strip; the enable buffer's vss pad was 0.16 um2 of metal3 (m3.6), and is now 0.5 um square; the vcm branch to the bottom edge ran 0.3 um from the 4 um vss rail, where wide metal4 needs 0.4 um (m4.5ab, met4.5b), and now runs 0.6 um from it.

Rows not measured on the whole extraction
-----------------------------------------

With novif_open's layout key in ``signoff/novif.toml``, ``signoff run --only spec`` failed 13 rows, each with "the row is about novif_loop, and bench ac holds only novif_open" (pm_buffer names novif_vref), on the working tree of the first whole drawing (commit cd187eb's layout). The locked rows name the block inside the IP that each figure is about, and signoff counts a bench on the flat extraction of novif_open as holding novif_open alone. Each such row now has a twin in ``signoff/novif.toml`` (its name with ``_whole``, the same figure, limits, corners and samples, on novif_open), which signoff judges, and the locked row is pending until it names novif_open. ``tests/test_signoff_rows.py`` holds each twin equal to its locked row.

Waffle-drop layers and Magic
----------------------------

The waffle-drop layers, which tell a chip's fill generator to leave an area alone, broke both of Magic's checks on the tile. Over all five metals, Magic's full rules reported 1838 metal2 and 9300 metal1 overlaps of via1 under 0.03 um at the fill pillars' cuts (``signoff run signoff/novif_top.toml --only drc,lvs,pex,lef`` on the working tree before commit c69e7c4), which stayed when the metal1 and metal2 layers covered only areas with no pillar. Over metal3 to metal5 alone both decks and LVS passed, but the extraction lost the wiring capacitance under them: s1 fell from 245.5 to 152.2 fF, out from 522 to 204 fF and in from 28.7 to 2.5 fF (``signoff extract signoff/novif.toml novif_open`` on commit c69e7c4 against the tree before it), and Q at tt at the typical code read 13.805 against 14.129 (``make vcm`` at commit c69e7c4, not kept). The tile now carries no waffle-drop layer, and the datasheet says that a chip's fill must be kept off it at the chip's level.

Q at typical under 13 on the schematic
--------------------------------------

The schematic of the whole IP gave Q 12.225 at the typical code and 12.699 after trim (code 19) at tt, under the specification's 13 to 15 on the schematic (``signoff run signoff/novif_schematic.toml`` at commit 06c9a55), while the whole extraction gives 14.13 (``signoff run signoff/novif.toml`` at commit 5cd3203). R_3 and its legs were set on the drawn loop, so they balance the wiring of the summing nodes, which the schematic did not carry. No row measured Q on a schematic, so nothing reported it. Schematic simulations now include ``benches/wireload.inc``, every wiring capacitance of the drawn loop's extraction between two nets of the schematic, written by ``novif/wireload.py``. With it Q is 13.728 at code 34 and 13.637 after trim to code 33 (the same command at commit 5cd3203), so neither the circuit nor the layout changed. Lumping s1, s2 and s3 alone to vss gave 13.27, and lumping each pair of nets under 2, 5, 10 or 20 fF to vss instead of keeping it between them gave 13.88 to 14.62, so the file keeps every capacitance between the nets where it was extracted (ac runs at tt on trial copies, not kept). The loop's own extraction in place of the schematic loop gives 14.118 (one ngspice run at tt of the schematic ac deck without wire loads, with that subcircuit swapped, not kept), and that remaining difference, which lies in the devices as extracted, was not separated.
