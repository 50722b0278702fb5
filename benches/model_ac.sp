NOVIF model biquad, AC response
* The .model card of the fitted biquad is written above this deck by the model bench and the long record.
* The sweep spans f0/2 to 2 f0 of every loop in the record, for its pole fit.

vin src 0 dc 0 ac 1
rsrc src in 1k
nbiquad in out lp x3 biquad

* next biquad, as in fixture.inc
rload out 0 10k
cload out 0 0.5p

.control
set wr_singlescale
set wr_vecnames
save out
ac dec 1000 1meg 25meg
wrdata ac.txt v(out)
.endc
.end
