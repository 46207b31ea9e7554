.subckt inj_pair inp inn outp outn vbi vss

* tail
* half a delay-cell tail on the same line, so iinj follows iss at every code
xm1 tail vbi vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58

* pair
* same as the delay-cell pair, so a 0.6 v input switches it fully
xm2 outn inp tail vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xm3 outp inn tail vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58

* estimated wire load
c1 tail vss 2f
.ends inj_pair
