* NOVIF constant-gm bias

.subckt novif_bias vdd vss en enb ib1 ib2 ib3 ib4

* Set the reference current
* same L and current density as the op-amp input pairs, so their gm tracks 1/R
xreference vbn vbn vss vss sky130_fd_pr__nfet_01v8_lvt w=5 l=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58
* 4x the reference width
xwide vbp vbn vres vss sky130_fd_pr__nfet_01v8_lvt w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58
* about 7 kOhm for 10 uA at tt
xresistor vres vss vss sky130_fd_pr__res_high_po w=1.41 l=29.5
* long L holds the 1:1 ratio as the drain voltage moves
xpdiode vbp vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=4 ad=5.8 as=5.8 pd=40.58 ps=40.58
xpmirror vbn vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=4 ad=5.8 as=5.8 pd=40.58 ps=40.58

* Copy the reference to the outputs
* The op-amp outputs are four fingers of the 20 um x 4 um unit (40 uA), because each op-amp's unity-gain
* frequency follows the square of its own copy and the Q of the loop follows their match.
xout1 ib1 vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=80 l=4 nf=4 ad=11.6 as=17.4 pd=81.16 ps=121.74
xout2 ib2 vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=80 l=4 nf=4 ad=11.6 as=17.4 pd=81.16 ps=121.74
xout3 ib3 vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=80 l=4 nf=4 ad=11.6 as=17.4 pd=81.16 ps=121.74
* follower, 1:1
xout4 ib4 vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=4 ad=5.8 as=5.8 pd=40.58 ps=40.58

* Kick a stalled core
* The pull-up gate is on vbn, so the sense node is held high only while the core
* is stalled. Once vbn is up, the pull-up is starved and draws under 0.25 uA.
xstart_enable vdd enb pullup vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
* Two devices of L = 10 in series starve it as one of L = 20 would. A single 0.42 um x 20 um device has
* Pclm near zero in its model bin, and negative at ss, which a model check rejects.
xstart_pullup_top pullup vbn pullup_mid vdd sky130_fd_pr__pfet_01v8 w=0.42 l=10 ad=0.12 as=0.12 pd=1.42 ps=1.42
xstart_pullup_bottom pullup_mid vbn sense vdd sky130_fd_pr__pfet_01v8 w=0.42 l=10 ad=0.12 as=0.12 pd=1.42 ps=1.42
xstart_sense sense vbn vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xstart_kick vbp sense vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42

* Clamp every gate in power-down
* L = 0.25 on the pfet keeps its off-state leakage into vbp negligible at ff_hot
xclamp_vbp vbp en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.25 ad=0.29 as=0.29 pd=2.58 ps=2.58
xclamp_vbn vbn enb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xclamp_sense sense enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

.ends novif_bias
