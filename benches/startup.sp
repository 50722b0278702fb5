NOVIF bias start-up from a 0 V supply ramp
* Two copies of the bias, one on a 1 us ramp and one on a 100 us ramp, each with enable tied to its own
* supply. Each output feeds a diode-connected nfet_01v8_lvt as the op-amps and the follower do, and
* output 1 is read through a 0 V source (the outputs mirror the reference 1:1).

vfast vfast 0 pwl(0 0 1u {vdd})
vslow vslow 0 pwl(0 0 100u {vdd})

xfast vfast 0 vfast 0 f1 f2 f3 f4 novif_bias
vmf f1 df1 0
xlf1 df1 df1 0 0 sky130_fd_pr__nfet_01v8_lvt w=5 l=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58
xlf2 f2 f2 0 0 sky130_fd_pr__nfet_01v8_lvt w=5 l=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58
xlf3 f3 f3 0 0 sky130_fd_pr__nfet_01v8_lvt w=5 l=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58
xlf4 f4 f4 0 0 sky130_fd_pr__nfet_01v8_lvt w=5 l=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58

xslow vslow 0 vslow 0 s1 s2 s3 s4 novif_bias
vms s1 ds1 0
xls1 ds1 ds1 0 0 sky130_fd_pr__nfet_01v8_lvt w=5 l=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58
xls2 s2 s2 0 0 sky130_fd_pr__nfet_01v8_lvt w=5 l=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58
xls3 s3 s3 0 0 sky130_fd_pr__nfet_01v8_lvt w=5 l=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58
xls4 s4 s4 0 0 sky130_fd_pr__nfet_01v8_lvt w=5 l=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58

* integrate with gear, because trapezoidal steps ring in the mirror currents after the fast ramp
.option method=gear
.tran 50n 120u uic
.meas tran i_fast find i(vmf) at=120u
.meas tran i_slow find i(vms) at=120u
.meas tran iref_ua param='min(i_fast,i_slow)*1e6'
.end
