* NOVIF enable and trim buffer

* two inverters from one pin to a true and an inverted gate line
* the second stage is twice the first, for the switch and tie gates of four banks
* it is drawn as two fingers about a shared y strip, and written so: the kit's model of two 2 um pfets
* leaks 47 nA more than one 4 um pfet at ff, 1.98 V, 85 C, with the input low
.subckt novif_buf vdd vss a y yb
xn1 yb a vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xp1 yb a vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xn2a y yb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.145 as=0.29 pd=1.29 ps=2.58
xn2b y yb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.145 as=0.29 pd=1.29 ps=2.58
xp2a y yb vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.29 as=0.58 pd=2.29 ps=4.58
xp2b y yb vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.29 as=0.58 pd=2.29 ps=4.58
.ends novif_buf
