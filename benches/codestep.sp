NOVIF trim code change while the filter runs
.include ../cells/novif.spice

vsup vdd 0 {vdd}
ven en 0 {vdd}
vmid mid 0 {vdd/2}
vin src mid dc 0
rsrc src in 1k
rload out mid 10k
cload out 0 0.5p

* Step the code from 12 to 28 at 5 us
* Bit 4 turns on with a 10 ns edge, which moves the most charge of any single bit.
vt4 trim4 0 pwl(0 0 5u 0 5.01u {vdd})
vt3 trim3 0 {vdd}
vt2 trim2 0 {vdd}
vt1 trim1 0 0
vt0 trim0 0 0
xdut vdd 0 en trim5 trim4 trim3 trim2 trim1 trim0 in out lp vcm novif

.control
save out
tran 2n 25u 0 2n
meas tran before avg v(out) from=4u to=5u
meas tran highest max v(out) from=5u to=25u
meas tran lowest min v(out) from=5u to=25u
let step_mv = 1000*max(highest - before, before - lowest)

* Measure what is left 5 us after the change
meas tran late_high max v(out) from=10u to=25u
meas tran late_low min v(out) from=10u to=25u
let late_mv = 1000*max(late_high - before, before - late_low)
print step_mv late_mv
.endc
.end
