* NOVIF top level

* novif_open keeps the loop breaks apart for the stability bench (a1o/out, x3/x3f, x3/x3c, vfo/vcm)
.subckt novif_open vdd vss en trim5 trim4 trim3 trim2 trim1 trim0 in out lp vcm a1o x3 x3f x3c vfo

* enable buffer
* enb_i and en_i drive every power-down switch in the bias, the reference and three op-amps
xen1n enb_i en vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xen1p enb_i en vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xen2n en_i enb_i vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xen2p en_i enb_i vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58

* trim buffers
xb5 vdd vss trim5 t5 t5b novif_buf
xb4 vdd vss trim4 t4 t4b novif_buf
xb3 vdd vss trim3 t3 t3b novif_buf
xb2 vdd vss trim2 t2 t2b novif_buf
xb1 vdd vss trim1 t1 t1b novif_buf
xb0 vdd vss trim0 t0 t0b novif_buf

* blocks
xbias vdd vss en_i enb_i ib1 ib2 ib3 ib4 novif_bias
xvref vdd vss en_i enb_i ib4 vfo vcm novif_vref
xloop vdd vss in out a1o lp x3 x3f x3c vcm ib1 ib2 ib3 en_i enb_i t5 t4 t3 t2 t1 t0 t5b t4b t3b t2b t1b t0b novif_loop

.ends novif_open

* the IP, with every loop break joined
.subckt novif vdd vss en trim5 trim4 trim3 trim2 trim1 trim0 in out lp vcm
xopen vdd vss en trim5 trim4 trim3 trim2 trim1 trim0 in out lp vcm out x3 x3 x3 vcm novif_open
.ends novif

* two inverters from a trim pin to the switch and tie gates of four banks
.subckt novif_buf vdd vss a y yb
xn1 yb a vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xp1 yb a vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xn2 y yb vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xp2 y yb vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
.ends novif_buf
