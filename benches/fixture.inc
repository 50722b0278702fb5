* NOVIF bench fixture

* trim pins from the parameter code, through the bits of code.inc
vt5 p5 0 {vdd*bit5}
vt4 p4 0 {vdd*bit4}
vt3 p3 0 {vdd*bit3}
vt2 p2 0 {vdd*bit2}
vt1 p1 0 {vdd*bit1}
vt0 p0 0 {vdd*bit0}
rt5 p5 trim5 1k
rt4 p4 trim4 1k
rt3 p3 trim3 1k
rt2 p2 trim2 1k
rt1 p1 trim1 1k
rt0 p0 trim0 1k

* mid-rail source for the signal source and the next stage
vmid mid 0 {vdd/2}

* next biquad
rload out mid 10k
cload out 0 0.5p
