NOVIF trim bank driven from its summing side, for the model
* The top is held at mid-rail as the op-amp output holds it, and the sum side carries the test voltage.
* The current into the top is the bank's own capacitance, and the rest of the sum side's current is
* what the switches and plates add to the summing node.
.include typical.inc

vtop top 0 {vdd/2}
vsum sum 0 dc {vdd/2} ac 1
xtrim top sum 0 t4 t3 t2 t1 t0 t4b t3b t2b t1b t0b novif_trim

* trim bits and their inverses from the parameter code, by the formulas of fixture.inc
vt4 t4 0 {vdd*floor(code/16)}
vt3 t3 0 {vdd*(floor(code/8)-2*floor(code/16))}
vt2 t2 0 {vdd*(floor(code/4)-2*floor(code/8))}
vt1 t1 0 {vdd*(floor(code/2)-2*floor(code/4))}
vt0 t0 0 {vdd*(code-2*floor(code/2))}
vt4b t4b 0 {vdd*(1-floor(code/16))}
vt3b t3b 0 {vdd*(1-floor(code/8)+2*floor(code/16))}
vt2b t2b 0 {vdd*(1-floor(code/4)+2*floor(code/8))}
vt1b t1b 0 {vdd*(1-floor(code/2)+2*floor(code/4))}
vt0b t0b 0 {vdd*(1-code+2*floor(code/2))}

.control
set wr_singlescale
set wr_vecnames
ac lin 3 4meg 6meg
let itop = i(vtop)
let isum = -i(vsum)
wrdata model_bank.txt itop isum
.endc
.end
