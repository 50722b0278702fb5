NOVIF op-amp open loop in its in-circuit load
* Biased from novif_bias as in the filter, and loaded as A3 is, with 5 kOhm to a mid-rail source and
* 3.5 pF. A 1 GOhm, 1 F feedback holds the inputs at mid-rail and closes the loop only at DC.

vsup vdd 0 {vdd}
vamp vdda 0 {vdd}
ven en 0 {vdd}
venb enb 0 0
vmid mid 0 {vdd/2}

* bias, with the unused outputs on diode loads as in the filter
xbias vdd 0 en enb ib1 ib2 ib3 ib4 novif_bias
xl2 ib2 ib2 0 0 sky130_fd_pr__nfet_01v8_lvt w=40 l=2 nf=4 ad=5.8 as=8.7 pd=41.16 ps=61.74
xl3 ib3 ib3 0 0 sky130_fd_pr__nfet_01v8_lvt w=40 l=2 nf=4 ad=5.8 as=8.7 pd=41.16 ps=61.74
xl4 ib4 ib4 0 0 sky130_fd_pr__nfet_01v8_lvt w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58

vin inp mid dc 0 ac 1
xamp vdda 0 inp inn out ib1 en enb novif_opamp
rfb out inn 1g
cfb inn mid 1
rload out mid 5k
cload out mid 3.5p

.control
op
let idd_ma = -i(vamp)*1e3
print idd_ma
ac dec 50 1 10g
meas ac a0_db find vdb(out) at=10
meas ac ugf when vdb(out)=0 fall=1
meas ac phase_ugf find vp(out) when vdb(out)=0 fall=1
meas ac phase_5meg find vp(out) at=5meg
let ugf_mhz = ugf/1e6
let pm_deg = 180 + phase_ugf*180/pi
let excess_5meg_deg = -90 - phase_5meg*180/pi
print ugf_mhz pm_deg excess_5meg_deg
.endc
.end
