NOVIF 5 MHz tone
.include ../cells/novif.spice
.include typical.inc
.include code.inc
.include fixture.inc

vsup vdd 0 {vdd}
ven en 0 {vdd}
* 14.3 mV from the source gives 400 mVpp at the output at the nominal gain of 14
vin src mid dc 0 sin(0 14.3m 5meg)
rsrc src in 1k
xdut vdd 0 en trim5 trim4 trim3 trim2 trim1 trim0 in out lp vcm novif

.control
set wr_singlescale
set wr_vecnames
save out src mid
tran 1n 12u 0 1n
let vin = v(src) - v(mid)
wrdata tone.txt v(out) vin
.endc
.end
