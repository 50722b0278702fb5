NOVIF input-referred noise
.include ../cells/novif.spice
.include typical.inc
.include code.inc
.include fixture.inc

vsup vdd 0 {vdd}
ven en 0 {vdd}
vin src mid dc 0 ac 1
rsrc src in 1k
xdut vdd 0 en trim5 trim4 trim3 trim2 trim1 trim0 in out lp vcm novif

* referred to the open-circuit voltage of the 1k source, whose own noise is included
.control
noise v(out) vin lin 1 5meg 5meg
setplot noise1
let vn_nv = inoise_spectrum*1e9
print vn_nv
.endc
.end
