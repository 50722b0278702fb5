NOVIF supply ramp with en high
.include ../cells/novif.spice
.include typical.inc
.include code.inc

.include ramp.inc
.csparam settle = {ramp + 30u}
.csparam supply = {vdd}
.param ramp_end = {ramp}

* Ramp the supply, en and every source that follows it
vsup vdd 0 pwl(0 0 {ramp_end} {vdd})
vmid mid 0 pwl(0 0 {ramp_end} {vdd/2})
vin src mid dc 0
rsrc src in 1k
rload out mid 10k
cload out 0 0.5p

* typical code
vt5 trim5 0 pwl(0 0 {ramp_end} {vdd*bit5})
vt4 trim4 0 pwl(0 0 {ramp_end} {vdd*bit4})
vt3 trim3 0 pwl(0 0 {ramp_end} {vdd*bit3})
vt2 trim2 0 pwl(0 0 {ramp_end} {vdd*bit2})
vt1 trim1 0 pwl(0 0 {ramp_end} {vdd*bit1})
vt0 trim0 0 pwl(0 0 {ramp_end} {vdd*bit0})
xdut vdd 0 vdd trim5 trim4 trim3 trim2 trim1 trim0 in out lp vcm novif

.control
save vcm out
tran 20n $&settle 0 20n uic
meas tran vcm_v find v(vcm) at=$&settle
meas tran out_v find v(out) at=$&settle
let vcm_err_mv = 1000*(vcm_v - supply/2)
let out_err_mv = 1000*(out_v - supply/2)
print vcm_err_mv out_err_mv
.endc
.end
