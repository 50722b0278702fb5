* NOVIF mid-rail reference

.subckt novif_vref vdd vss en enb ib vfo vcm

* Divide the supply
* each half is 45k + 5k so the fast-settle switches can short the outer segment
* switch pair sized for equal on-resistance (about 80 Ohm), under 0.2 mV at vcm over corners
* L = 0.25 on the pfet because L = 0.15 leaks about 0.3 uA at ff_hot
xswitch_top top enb vdd vdd sky130_fd_pr__pfet_01v8 w=68 l=0.25 ad=19.72 as=19.72 pd=136.58 ps=136.58
xres_top_outer top top_inner vss sky130_fd_pr__res_high_po w=0.69 l=94
xres_top_inner top_inner filtered vss sky130_fd_pr__res_high_po w=0.69 l=10
xres_bottom_inner filtered bottom_inner vss sky130_fd_pr__res_high_po w=0.69 l=10
xres_bottom_outer bottom_inner bottom vss sky130_fd_pr__res_high_po w=0.69 l=94
xswitch_bottom bottom en vss vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58

* Filter the divider
* 25 kOhm source and 10 pF
xcap_filter filtered vss sky130_fd_pr__cap_mim_m3_1 w=70.56 l=70.56

* Mirror the tail from ib
xtail_diode ib ib vss vss sky130_fd_pr__nfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xtail tail ib vss vss sky130_fd_pr__nfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58

* Buffer to vfo
* long L on the pair and the load for loop gain, so systematic offset stays under 2 mV
xinput_plus mirror filtered tail vss sky130_fd_pr__nfet_01v8_lvt w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
xinput_minus vfo vcm tail vss sky130_fd_pr__nfet_01v8_lvt w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
* low-gm load for low output noise
xload_diode mirror mirror vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
xload_out vfo mirror vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58

* Decouple vcm
* 20 pF sets the follower's dominant pole and its noise above crossover
xcap_decouple vcm vss sky130_fd_pr__cap_mim_m3_1 w=99.85 l=99.85

* Time the wake-up window
* hold is armed to vdd in power-down and discharged by a 1/20 copy of ib,
* so the window scales with the bias (about 0.35 us at ff_hot, 0.8 us at ss_cold)
xarm hold en vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 ad=0.12 as=0.12 pd=1.42 ps=1.42
xcap_timer hold vss sky130_fd_pr__cap_mim_m3_1 w=9.65 l=9.65
xtimer hold ib vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=4 ad=0.12 as=0.12 pd=1.42 ps=1.42

* Square up the window
* The last two stages drive the shorting switches with complementary edges.
* Skew between them pulls the filter node off mid-rail while only one side is shorted.
xinverter1_p stage1 hold vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 ad=0.12 as=0.12 pd=1.42 ps=1.42
xinverter1_n stage1 hold vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xinverter2_p stage2 stage1 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.25 ad=0.29 as=0.29 pd=2.58 ps=2.58
xinverter2_n stage2 stage1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xinverter3_p wakeb stage2 vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.25 ad=0.87 as=0.87 pd=6.58 ps=6.58
xinverter3_n wakeb stage2 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xinverter4_p wake wakeb vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.25 ad=0.87 as=0.87 pd=6.58 ps=6.58
xinverter4_n wake wakeb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* Fast-settle vcm after enable
* During the window the outer segments are shorted and vcm is tied to the filter
* node, so a 5k/5k divider charges both capacitors in about 0.1 us. The follower
* alone slews 20 pF at only tail/20 pF (0.3 V/us at ss_cold) and needs about 5 us.
* shorting switches match the divider switches, for a window-end error of a few mV
xshort_top top_inner wakeb top vdd sky130_fd_pr__pfet_01v8 w=68 l=0.25 ad=19.72 as=19.72 pd=136.58 ps=136.58
xshort_bottom bottom_inner wake bottom vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
* lvt pass gate, because standard devices barely conduct at mid-rail with 1.62 V
xpass_n vcm wake filtered vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xpass_p vcm wakeb filtered vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58

* Clamp the bias gates in power-down
xclamp_ib ib enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xclamp_mirror mirror en vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 ad=0.12 as=0.12 pd=1.42 ps=1.42

.ends novif_vref
