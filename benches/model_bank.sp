NOVIF trim bank driven from its summing side, for the model
* The top is held at mid-rail as the op-amp output holds it, and the sum side carries the test voltage.
* The current into the top is the bank's own capacitance, and the rest of the sum side's current is
* what the switches and plates add to the summing node.
.include typical.inc
.include code.inc

vtop top 0 {vdd/2}
vsum sum 0 dc {vdd/2} ac 1
xtrim top sum 0 t5 t4 t3 t2 t1 t0 t5b t4b t3b t2b t1b t0b novif_trim

* trim bits and their inverses from the parameter code
vt5 t5 0 {vdd*bit5}
vt4 t4 0 {vdd*bit4}
vt3 t3 0 {vdd*bit3}
vt2 t2 0 {vdd*bit2}
vt1 t1 0 {vdd*bit1}
vt0 t0 0 {vdd*bit0}
vt5b t5b 0 {vdd*(1-bit5)}
vt4b t4b 0 {vdd*(1-bit4)}
vt3b t3b 0 {vdd*(1-bit3)}
vt2b t2b 0 {vdd*(1-bit2)}
vt1b t1b 0 {vdd*(1-bit1)}
vt0b t0b 0 {vdd*(1-bit0)}

.control
set wr_singlescale
set wr_vecnames
ac lin 3 4meg 6meg
let itop = i(vtop)
let isum = -i(vsum)
wrdata model_bank.txt itop isum
.endc
.end
