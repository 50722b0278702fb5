* NOVIF resonator loop

.subckt novif_loop vdd vss in out a1o lp x3 x3f x3c vcm ib1 ib2 ib3 en enb t5 t4 t3 t2 t1 t0 t5b t4b t3b t2b t1b t0b

* lossy integrator A1 (bandpass output)
xa1 vdd vss vcm s1 a1o ib1 en enb novif_opamp
* 9k on chip with the 1k source sets K = w0
xrk in s1 vss sky130_fd_pr__res_high_po w=1.41 l=37.5
* R_Q = 14 unit segments of 10k, so Q = 14 rests on a ratio of identical units
xrq1 out q1 vss sky130_fd_pr__res_high_po w=1.41 l=41.8
xrq2 q1 q2 vss sky130_fd_pr__res_high_po w=1.41 l=41.8
xrq3 q2 q3 vss sky130_fd_pr__res_high_po w=1.41 l=41.8
xrq4 q3 q4 vss sky130_fd_pr__res_high_po w=1.41 l=41.8
xrq5 q4 q5 vss sky130_fd_pr__res_high_po w=1.41 l=41.8
xrq6 q5 q6 vss sky130_fd_pr__res_high_po w=1.41 l=41.8
xrq7 q6 q7 vss sky130_fd_pr__res_high_po w=1.41 l=41.8
xrq8 q7 q8 vss sky130_fd_pr__res_high_po w=1.41 l=41.8
xrq9 q8 q9 vss sky130_fd_pr__res_high_po w=1.41 l=41.8
xrq10 q9 q10 vss sky130_fd_pr__res_high_po w=1.41 l=41.8
xrq11 q10 q11 vss sky130_fd_pr__res_high_po w=1.41 l=41.8
xrq12 q11 q12 vss sky130_fd_pr__res_high_po w=1.41 l=41.8
xrq13 q12 q13 vss sky130_fd_pr__res_high_po w=1.41 l=41.8
xrq14 q13 s1 vss sky130_fd_pr__res_high_po w=1.41 l=41.8
* C1, trimmed
xc1 out s1 vss t5 t4 t3 t2 t1 t0 t5b t4b t3b t2b t1b t0b novif_trim
* R_O1 closes the resonator from lp
xro1 lp s1 vss sky130_fd_pr__res_high_po w=1.41 l=41.8

* non-inverting integrator A2, summing at its + input
xa2 vdd vss s2 vcm lp ib2 en enb novif_opamp
xro2 out s2 vss sky130_fd_pr__res_high_po w=1.41 l=41.8
* C2, trimmed, returned from A3 so that A3's lag becomes lead in this loop
xc2 x3c s2 vss t5 t4 t3 t2 t1 t0 t5b t4b t3b t2b t1b t0b novif_trim

* unity inverter A3
xa3 vdd vss vcm s3 x3 ib3 en enb novif_opamp
xra lp s3 vss sky130_fd_pr__res_high_po w=1.41 l=41.8
xrf x3f s3 vss sky130_fd_pr__res_high_po w=1.41 l=41.8
* C_a and C_f hold the inverter's feedback factor at 1/2 against the capacitance of s3
* bottom plates on lp and x3f, the low-impedance sides
xca s3 lp sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
xcf s3 x3f sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66

* balance of the compensation
* R_3 raises A3's noise gain by what the trim switches and the op-amp inputs add on s1 and s2
* (1/beta3 = 1/beta1 + 1/beta2). That capacitance grows with the code, so legs switched by the
* four upper bits add conductance in step with it. Every leg returns to r3n, which C_3 holds at
* AC ground and which carries no DC current, so vcm sees no load when A3 is off.
xr3 s3 r3n vss sky130_fd_pr__res_high_po w=1.41 l=79.2
* The legs are not binary, because the drawn plate tracks add capacitance to vss that does not follow
* the bits' weights. They were set on the extracted loop for a flat Q at codes 0, 34 and 63
* at tt (one ac run of each setting).
xr3_5 g5 r3n vss sky130_fd_pr__res_high_po w=0.35 l=70.6
xr3_4 g4 r3n vss sky130_fd_pr__res_high_po w=0.35 l=127.4
xr3_3 g3 r3n vss sky130_fd_pr__res_high_po w=0.35 l=169.6
xr3_2 g2 r3n vss sky130_fd_pr__res_high_po w=0.35 l=275.6
* Switches sit on the s3 end, so an off leg hangs from r3n and leaves only a junction on s3. At 4 um
* they stay out of subthreshold at ss_cold, where a 1 um device gave 38 kOhm.
xg3_5 s3 t5 g5 vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16
xg3_4 s3 t4 g4 vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16
xg3_3 s3 t3 g3 vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16
xg3_2 s3 t2 g2 vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16
* 10 pF turns the return by about 10 degrees at the top code and 3.8 MHz, which the legs' values absorb
xc3 r3n vss sky130_fd_pr__cap_mim_m3_1 w=70 l=70

* load dummies
* A3 drives C2 into a virtual ground, so A1 and A2 each drive an equal bank on the same code. Their switches
* return to vss, which is an AC ground like s2 and keeps signal current out of vcm.
xd1 out vss vss t5 t4 t3 t2 t1 t0 t5b t4b t3b t2b t1b t0b novif_trim
xd2 lp vss vss t5 t4 t3 t2 t1 t0 t5b t4b t3b t2b t1b t0b novif_trim

* antenna diodes
* The inverted bits drive only the tie gates, so their long buses would charge those gates in
* manufacture. One 0.7 um x 0.7 um diode on each bus, on both sides of the array, drains them.
dant5_left vss t5b sky130_fd_pr__diode_pw2nd_05v5 area=0.49 pj=2.8
dant4_left vss t4b sky130_fd_pr__diode_pw2nd_05v5 area=0.49 pj=2.8
dant3_left vss t3b sky130_fd_pr__diode_pw2nd_05v5 area=0.49 pj=2.8
dant2_left vss t2b sky130_fd_pr__diode_pw2nd_05v5 area=0.49 pj=2.8
dant1_left vss t1b sky130_fd_pr__diode_pw2nd_05v5 area=0.49 pj=2.8
dant0_left vss t0b sky130_fd_pr__diode_pw2nd_05v5 area=0.49 pj=2.8
dant5_right vss t5b sky130_fd_pr__diode_pw2nd_05v5 area=0.49 pj=2.8
dant4_right vss t4b sky130_fd_pr__diode_pw2nd_05v5 area=0.49 pj=2.8
dant3_right vss t3b sky130_fd_pr__diode_pw2nd_05v5 area=0.49 pj=2.8
dant2_right vss t2b sky130_fd_pr__diode_pw2nd_05v5 area=0.49 pj=2.8
dant1_right vss t1b sky130_fd_pr__diode_pw2nd_05v5 area=0.49 pj=2.8
dant0_right vss t0b sky130_fd_pr__diode_pw2nd_05v5 area=0.49 pj=2.8

.ends novif_loop
