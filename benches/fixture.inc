* NOVIF bench fixture

* trim pins from the parameter code
vt4 p4 0 {vdd*floor(code/16)}
vt3 p3 0 {vdd*(floor(code/8)-2*floor(code/16))}
vt2 p2 0 {vdd*(floor(code/4)-2*floor(code/8))}
vt1 p1 0 {vdd*(floor(code/2)-2*floor(code/4))}
vt0 p0 0 {vdd*(code-2*floor(code/2))}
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
