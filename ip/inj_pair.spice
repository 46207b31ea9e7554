.subckt inj_pair inp inn outp outn vbi vss

* tail
* three quarters of a delay-cell tail, which puts the one-sided lock range near 15 mhz
xm1 tail vbi vss vss sky130_fd_pr__nfet_01v8 w=6 l=0.5 ad=1.74 as=1.74 pd=12.58 ps=12.58

* pair
* small, so it adds little drain capacitance to stage 1, yet 0.3 v of input switches it fully
xm2 outn inp tail vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xm3 outp inn tail vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58

* estimated wire load
c1 tail vss 2f
.ends inj_pair
