NOVIF loop stability
.include ../cells/novif.spice
.include typical.inc
.include code.inc
.include fixture.inc

vsup vdd 0 {vdd}
ven en 0 {vdd}
vin src mid dc 0
rsrc src in 1k
xdut vdd 0 en trim5 trim4 trim3 trim2 trim1 trim0 in out lp vcm a1o x3 x3f x3c vfo novif_open

* probes, driver side second
* A1 at its output, A3 in its R_f branch, the integrator-inverter loop in the C2 branch, the follower at its output
va1 out a1o dc 0 ac 0
ia1 0 out dc 0 ac 0
va3 x3f x3 dc 0 ac 0
ia3 0 x3f dc 0 ac 0
vloop x3c x3 dc 0 ac 0
iloop 0 x3c dc 0 ac 0
vbuffer vcm vfo dc 0 ac 0
ibuffer 0 vcm dc 0 ac 0

.control
set wr_singlescale
set wr_vecnames
save a1o out x3 x3f x3c vfo vcm va1#branch va3#branch vloop#branch vbuffer#branch

* both ends of the trim range, since C1 and C2 move the loop gains
foreach code 0 63
  alterparam code = $code
  reset

  * inject a voltage, then a current, at each break in turn
  foreach break a1 a3 loop buffer
    alter @v{$break}[acmag] = 1
    ac dec 100 1k 3.2g
    wrdata stb_{$break}_{$code}_v.txt v(a1o) v(out) v(x3) v(x3f) v(x3c) v(vfo) v(vcm)
    alter @v{$break}[acmag] = 0
    alter @i{$break}[acmag] = 1
    ac dec 100 1k 3.2g
    wrdata stb_{$break}_{$code}_i.txt i(va1) i(va3) i(vloop) i(vbuffer)
    alter @i{$break}[acmag] = 0
  end
end
.endc
.end
