NOVIF mid-rail reference follower stability

vsup vdd 0 {vdd}
ven en 0 {vdd}
venb enb 0 0

* ideal 10 uA in place of the bias block's ib4, sunk from vdd into the tail diode
ibias vdd ib dc 10u

xdut vdd 0 en enb ib vfo vcm novif_vref

* the inputs of the three op-amps that vcm feeds in the filter
cinputs vcm 0 0.5p

* probes at the follower's output, driver side second
vbuffer vcm vfo dc 0 ac 0
ibuffer 0 vcm dc 0 ac 0

.control
set wr_singlescale
set wr_vecnames
save vfo vcm vbuffer#branch

* inject a voltage, then a current
alter @vbuffer[acmag] = 1
ac dec 100 1k 3.2g
wrdata vref_stb_v.txt v(vfo) v(vcm)
alter @vbuffer[acmag] = 0
alter @ibuffer[acmag] = 1
ac dec 100 1k 3.2g
wrdata vref_stb_i.txt i(vbuffer)
.endc
.end
