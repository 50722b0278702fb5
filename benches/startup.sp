NOVIF bias start-up from a 0 V supply ramp
* Two copies of the bias, one on a 1 us ramp and one on a 100 us ramp, each with enable tied to its own
* supply. Each output feeds a diode-connected nfet_01v8_lvt as the op-amps and the follower do. Output 4
* mirrors the reference 1:1 and is read through a 0 V source (outputs 1 to 3 carry four times as much).

vfast vfast 0 pwl(0 0 1u {vdd})
vslow vslow 0 pwl(0 0 100u {vdd})

xfast vfast 0 vfast 0 f1 f2 f3 f4 novif_bias
xlf1 f1 f1 0 0 sky130_fd_pr__nfet_01v8_lvt w=40 l=2 nf=4 ad=5.8 as=8.7 pd=41.16 ps=61.74
xlf2 f2 f2 0 0 sky130_fd_pr__nfet_01v8_lvt w=40 l=2 nf=4 ad=5.8 as=8.7 pd=41.16 ps=61.74
xlf3 f3 f3 0 0 sky130_fd_pr__nfet_01v8_lvt w=40 l=2 nf=4 ad=5.8 as=8.7 pd=41.16 ps=61.74
vmf f4 df4 0
xlf4 df4 df4 0 0 sky130_fd_pr__nfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58

xslow vslow 0 vslow 0 s1 s2 s3 s4 novif_bias
xls1 s1 s1 0 0 sky130_fd_pr__nfet_01v8_lvt w=40 l=2 nf=4 ad=5.8 as=8.7 pd=41.16 ps=61.74
xls2 s2 s2 0 0 sky130_fd_pr__nfet_01v8_lvt w=40 l=2 nf=4 ad=5.8 as=8.7 pd=41.16 ps=61.74
xls3 s3 s3 0 0 sky130_fd_pr__nfet_01v8_lvt w=40 l=2 nf=4 ad=5.8 as=8.7 pd=41.16 ps=61.74
vms s4 ds4 0
xls4 ds4 ds4 0 0 sky130_fd_pr__nfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58

* integrate with gear, because trapezoidal steps ring in the mirror currents after the fast ramp
.option method=gear
.tran 50n 120u uic
.meas tran i_fast find i(vmf) at=120u
.meas tran i_slow find i(vms) at=120u
.meas tran iref_ua param='min(i_fast,i_slow)*1e6'
.end
