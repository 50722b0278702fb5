* NOVIF op-amp

.subckt novif_opamp vdd vss inp inn out ib en enb

* bias input
* Every device on nb is built from the 10 um x 2 um unit at 10 uA (2 uA per square). The diode takes
* 40 uA in four units, so its area sets the match of this op-amp's currents to the other two.
* Note that the gate area on nb also sets how much of the output reaches the sink through its Cgd,
* which adds lag near f0 and raises the Q of the loop.
xen_ib ib en nb vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xbias nb nb vss vss sky130_fd_pr__nfet_01v8_lvt w=40 l=2 nf=4 ad=5.8 as=8.7 pd=41.16 ps=61.74

* tail, 5x the bias current (200 uA)
xtail tail nb vss vss sky130_fd_pr__nfet_01v8_lvt w=200 l=2 nf=20 ad=29 as=31.9 pd=205.8 ps=226.38

* input pair
* 5 um fingers at L = 0.5 and 2 uA/um, the geometry and density of the bias reference, so gm1 tracks 1/R
xin_n c1 inn tail vss sky130_fd_pr__nfet_01v8_lvt w=50 l=0.5 nf=10 ad=7.25 as=8.7 pd=52.9 ps=63.48
xin_p c2 inp tail vss sky130_fd_pr__nfet_01v8_lvt w=50 l=0.5 nf=10 ad=7.25 as=8.7 pd=52.9 ps=63.48

* cascodes
* The pair alone gives about 37 dB at L = 0.5 and the 5k load caps the second stage near 22 dB,
* so both sides of the first stage are cascoded to reach 70 dB.
xcasc_n d1 vc c1 vss sky130_fd_pr__nfet_01v8_lvt w=50 l=0.5 nf=10 ad=7.25 as=8.7 pd=52.9 ps=63.48
xcasc_p x1 vc c2 vss sky130_fd_pr__nfet_01v8_lvt w=50 l=0.5 nf=10 ad=7.25 as=8.7 pd=52.9 ps=63.48
xpcasc_n d1 vcp p1 vdd sky130_fd_pr__pfet_01v8_lvt w=60 l=0.5 nf=6 ad=8.7 as=11.6 pd=61.74 ps=82.32
xpcasc_p x1 vcp p2 vdd sky130_fd_pr__pfet_01v8_lvt w=60 l=0.5 nf=6 ad=8.7 as=11.6 pd=61.74 ps=82.32

* mirror load
* short L keeps the mirror pole near 500 MHz, the cascode supplies the output resistance
xload_n p1 d1 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=60 l=0.5 nf=6 ad=8.7 as=11.6 pd=61.74 ps=82.32
xload_p p2 d1 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=60 l=0.5 nf=6 ad=8.7 as=11.6 pd=61.74 ps=82.32

* PMOS cascode bias
* 10 uA into a replica at 2.5x the load density puts the loads about 0.2 V out of triode
xrep_sink vcp nb vss vss sky130_fd_pr__nfet_01v8_lvt w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58
xrep vcp vcp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* NMOS cascode bias
* The inputs sit at vdd/2, so vc = 0.65 vdd from a divider holds the pair at 0.2 to 0.27 V of Vds
* over all corners. About 9 uA at 1.8 V.
xen_div top enb vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xdiv_top top vc vss sky130_fd_pr__res_high_po w=0.35 l=60
xdiv_bot vc vss vss sky130_fd_pr__res_high_po w=0.35 l=115
xdec vss vc vss vss sky130_fd_pr__nfet_01v8 w=10 l=10 ad=2.9 as=2.9 pd=20.58 ps=20.58

* output stage
* The lvt driver alone leaks about 1 uA at ff_hot with its gate at vdd. A series switch stacks it off
* in power-down, and it is made wide to keep its drop and the lost gm6 small.
xen_out source enb vdd vdd sky130_fd_pr__pfet_01v8 w=200 l=0.15 nf=20 ad=29 as=31.9 pd=205.8 ps=226.4
* L = 0.5 for A0, W = 120 keeps Vsg high enough for the PMOS cascodes at ff_hot
xdrive out x1 source vdd sky130_fd_pr__pfet_01v8_lvt w=120 l=0.5 nf=12 ad=17.4 as=20.3 pd=123.5 ps=144.1
* 30x the bias current (1.2 mA at 40 uA), for gm6 and the second pole under the 3.5 pF in-circuit load
* Two halves keep each device's width inside the model's bins.
xsink_a out nb vss vss sky130_fd_pr__nfet_01v8_lvt w=600 l=2 nf=60 ad=87 as=89.9 pd=617.4 ps=637.98
xsink_b out nb vss vss sky130_fd_pr__nfet_01v8_lvt w=600 l=2 nf=60 ad=87 as=89.9 pd=617.4 ps=637.98

* compensation
* Cc = 2.2 pF and Rz are sized in the resonator at ff_hot, where the MIM is smallest and the
* integrator-inverter loop has the least margin. A larger Rz lifts the gain plateau above the zero and
* pushes the crossover out to the Rz pole, where the margin is lost.
* A poly Rz alone is too large at -40 C and 1.98 V, where A3's own loop crosses onto the pair of the
* second pole and the Rz pole. Two triode devices in parallel lower it there. The nfet is driven by the
* driver's own Vsg, which is largest at cold, and the lvt pfet conducts once x1 sits high, at 1.98 V with
* the ff and fs models. Both fade at ss and 1.62 V, so the poly is only long enough to hold Rz near 1.08k at tt.
xrz x1 z vss sky130_fd_pr__res_high_po w=1.41 l=4.7
xrz_n x1 en z vss sky130_fd_pr__nfet_01v8_lvt w=1.15 l=0.5 ad=0.33 as=0.33 pd=2.88 ps=2.88
xrz_p x1 enb z vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xcc out z sky130_fd_pr__cap_mim_m3_1 w=33 l=33

* power-down clamps
xoff_nb nb enb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xoff_vc vc enb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xoff_vcp vcp en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xoff_d1 d1 en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xoff_x1 x1 en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

.ends novif_opamp
