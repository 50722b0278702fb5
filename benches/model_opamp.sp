NOVIF op-amp in A3's load, for the model fit
* Biased from novif_bias and loaded as A3 is, as in benches/opamp.sp.
* A 1 GOhm, 1 F feedback holds the inputs at mid-rail and opens the loop above DC.

.param rl=5k cl=3.5p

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

* differential drive on inp, a test voltage on inn through the feedback capacitor, a test current into out
vin inp mid dc 0 ac 1
xamp vdda 0 inp inn out ib1 en enb novif_opamp
rfb out inn 1g
cfb inn cin 1
vcin cin mid dc 0 ac 0
iout 0 out dc 0 ac 0
rload out mid {rl}
cload out mid {cl}

.control
set wr_singlescale
set wr_vecnames
save out inn i(vcin) i(vin)

* open-loop gain
ac dec 40 1k 5g
wrdata model_gain.txt v(out)

* output impedance with the load in parallel
alter vin ac = 0
alter iout ac = 1
ac dec 40 1k 5g
wrdata model_zout.txt v(out)

* input admittance at inn, then at inp
alter iout ac = 0
alter vcin ac = 1
ac dec 10 1meg 20meg
let yin = -i(vcin)
wrdata model_yin.txt yin
alter vcin ac = 0
alter vin ac = 1
ac dec 10 1meg 20meg
let yin = -i(vin)
wrdata model_yinp.txt yin
.endc
.end
