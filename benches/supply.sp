NOVIF supply and power-down current
.include ../cells/novif.spice
.include typical.inc
.include code.inc
.include fixture.inc

vsup vdd 0 {vdd}
* enabled from the start, then powered down with a 10 ns edge at 5 us
ven en 0 pwl(0 {vdd} 5u {vdd} 5.01u 0)
vin src mid dc 0
rsrc src in 1k
xdut vdd 0 en trim5 trim4 trim3 trim2 trim1 trim0 in out lp vcm novif

* integrate with gear, because trapezoidal steps ring by about 10 uA in the supply current once the
* large capacitors float in power-down, which the averages below would then read
.option method=gear
.tran 10n 40u
.meas tran idd_avg avg i(vsup) from=3u to=5u
.meas tran ipd_avg avg i(vsup) from=35u to=40u
.meas tran idd_ma param='-idd_avg*1e3'
.meas tran ipd_ua param='-ipd_avg*1e6'
.end
