* NOVIF top level

* novif_open keeps the loop breaks apart for the stability bench (a1o/out, x3/x3f, x3/x3c, vfo/vcm)
.subckt novif_open vdd vss en trim5 trim4 trim3 trim2 trim1 trim0 in out lp vcm a1o x3 x3f x3c vfo

* enable buffer
* en_i and enb_i drive every power-down switch in the bias, the reference and three op-amps
xen vdd vss en en_i enb_i novif_buf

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
