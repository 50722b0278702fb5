NOVIF resonator loop alone, at rest
* The loop fed as in loop_ac.sp, with no input. novif.supplies finds the supply nodes of each op-amp
* in the extraction, runs the deck with that netlist and puts its probes and the transient in place of
* the marked line.
.include typical.inc
.include code.inc

vsup vdd 0 {vdd}
ven en 0 {vdd}
venb enb 0 0
vcm vcm 0 {vdd/2}
iib1 vdd ib1 dc 40u
iib2 vdd ib2 dc 40u
iib3 vdd ib3 dc 40u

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

* 1 kOhm source, as in the filter's bench
vin src vcm dc 0
rsrc src in 1k

* breaks joined: a1o to out, x3f and x3c to x3
xloop vdd 0 in out out lp x3 x3 x3 vcm ib1 ib2 ib3 en enb t5 t4 t3 t2 t1 t0 t5b t4b t3b t2b t1b t0b novif_loop

* next biquad, as in fixture.inc
rload out vcm 10k
cload out 0 0.5p

.control
set wr_singlescale
set wr_vecnames
* PROBES
.endc
.end
