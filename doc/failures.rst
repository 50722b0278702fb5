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
