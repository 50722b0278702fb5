NOVIF cells in the conventional Tow-Thomas loop, started by a short input pulse
.include ../cells/novif.spice
.include typical.inc
.include code.inc
.include fixture.inc

* The loop of novif_loop with A2 as an inverting integrator and R_O1 returned from A3's output. A3 then
* only restores the sign, its lag adds to A2's, and the pair of the resonator moves into the right half-plane.
.subckt novif_conventional vdd vss en trim5 trim4 trim3 trim2 trim1 trim0 in out lp vcm

* enable and trim buffers, as in novif_open
xen1n enb_i en vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xen1p enb_i en vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xen2n en_i enb_i vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xen2p en_i enb_i vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xb5 vdd vss trim5 t5 t5b novif_buf
xb4 vdd vss trim4 t4 t4b novif_buf
xb3 vdd vss trim3 t3 t3b novif_buf
xb2 vdd vss trim2 t2 t2b novif_buf
xb1 vdd vss trim1 t1 t1b novif_buf
xb0 vdd vss trim0 t0 t0b novif_buf

* bias and reference
xbias vdd vss en_i enb_i ib1 ib2 ib3 ib4 novif_bias
xvref vdd vss en_i enb_i ib4 vcm vcm novif_vref

* lossy integrator A1
xa1 vdd vss vcm s1 out ib1 en_i enb_i novif_opamp
xrk in s1 vss sky130_fd_pr__res_high_po w=1.41 l=37.5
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
xc1 out s1 vss t5 t4 t3 t2 t1 t0 t5b t4b t3b t2b t1b t0b novif_trim
xro1 x3 s1 vss sky130_fd_pr__res_high_po w=1.41 l=41.8

* inverting integrator A2
xa2 vdd vss vcm s2 lp ib2 en_i enb_i novif_opamp
xro2 out s2 vss sky130_fd_pr__res_high_po w=1.41 l=41.8
xc2 lp s2 vss t5 t4 t3 t2 t1 t0 t5b t4b t3b t2b t1b t0b novif_trim

* unity inverter A3
xa3 vdd vss vcm s3 x3 ib3 en_i enb_i novif_opamp
xra lp s3 vss sky130_fd_pr__res_high_po w=1.41 l=41.8
xrf x3 s3 vss sky130_fd_pr__res_high_po w=1.41 l=41.8
xca s3 lp sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
xcf s3 x3 sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66

* load dummies
* Kept as in novif_loop, so that A1 and A2 carry the loads that the biquad model gives both loops.
xd1 out vss vss t5 t4 t3 t2 t1 t0 t5b t4b t3b t2b t1b t0b novif_trim
xd2 lp vss vss t5 t4 t3 t2 t1 t0 t5b t4b t3b t2b t1b t0b novif_trim

.ends novif_conventional

vsup vdd 0 {vdd}
ven en 0 {vdd}
* 1 mV for 60 ns from the source starts the oscillation at about 2 mV, so that it grows for several
* periods before the op-amps limit it
vin src mid dc 0 pulse(0 1m 0.5u 1n 1n 60n 1)
rsrc src in 1k
xdut vdd 0 en trim5 trim4 trim3 trim2 trim1 trim0 in out lp vcm novif_conventional

.control
set wr_singlescale
set wr_vecnames
save out src mid
tran 1n 6u 0 1n
let vin = v(src) - v(mid)
wrdata conventional.txt v(out) vin
.endc
.end
