NOVIF ring-down after a short input pulse
.include ../cells/novif.spice
.include typical.inc
.include code.inc
.include fixture.inc

vsup vdd 0 {vdd}
ven en 0 {vdd}
* 100 mV for 60 ns from the source rings out at about 160 mV, well inside the linear range
vin src mid dc 0 pulse(0 100m 0.5u 1n 1n 60n 1)
rsrc src in 1k
xdut vdd 0 en trim5 trim4 trim3 trim2 trim1 trim0 in out lp vcm novif

.control
set wr_singlescale
set wr_vecnames
save out src mid
tran 1n 4.5u 0 1n
let vin = v(src) - v(mid)
wrdata ringdown.txt v(out) vin
.endc
.end
