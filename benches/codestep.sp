NOVIF trim code change while the filter runs
.include ../cells/novif.spice
.include typical.inc
.include code.inc

vsup vdd 0 {vdd}
ven en 0 {vdd}
vmid mid 0 {vdd/2}
vin src mid dc 0
rsrc src in 1k
rload out mid 10k
cload out 0 0.5p

* Step the range bit on at 5 us, from 32 below the typical code to the typical code
* It switches 16 units in every bank with a 10 ns edge, as much charge as any single bit moves.
vt5 trim5 0 pwl(0 0 5u 0 5.01u {vdd})
vt4 trim4 0 {vdd*bit4}
vt3 trim3 0 {vdd*bit3}
vt2 trim2 0 {vdd*bit2}
vt1 trim1 0 {vdd*bit1}
vt0 trim0 0 {vdd*bit0}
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
