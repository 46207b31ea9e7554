.subckt inj_pair inp inn outp outn vbi vss

* tail
* 9 against the 16 um of a delay-cell tail, which put the smaller side of the lock range near 14 mhz at tt
xm1 tail vbi vss vss sky130_fd_pr__nfet_01v8 w=9 l=1 ad=2.61 as=2.61 pd=18.58 ps=18.58

* pair
* small, so it adds little drain capacitance to stage 1, yet 0.3 v of input switches it fully
xm2 outn inp tail vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xm3 outp inn tail vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
.ends inj_pair
