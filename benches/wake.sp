NOVIF wake-up with the tone on
.include ../cells/novif.spice
.include typical.inc
.include code.inc
.include fixture.inc

vsup vdd 0 {vdd}
* enable rises with a 10 ns edge at 1 us, the supply and the tone already present
ven en 0 pwl(0 0 1u 0 1.01u {vdd})
* phase of the tone in degrees, which the wake bench steps
.param phase=0
vin src mid dc 0 sin(0 14.3m 5meg 0 0 {phase})
rsrc src in 1k
xdut vdd 0 en trim5 trim4 trim3 trim2 trim1 trim0 in out lp vcm novif

.control
set wr_singlescale
set wr_vecnames
save out src mid
tran 1n 16u 0 2n
let vin = v(src) - v(mid)
wrdata wake.txt v(out) vin
.endc
.end
