.subckt inj_dummy outp outn vbi vdd vss

* half tails
* one a side, half the injection tail each, so the two loads stay apart
* 4.8 rather than 4.5, because the nfet's effective width falls about 0.6 um short and two 4.5 um halves
* carried 7% less than the 9 um tail
xm1 tailn vbi vss vss sky130_fd_pr__nfet_01v8 w=4.8 l=1 ad=1.39 as=1.39 pd=10.18 ps=10.18
xm2 tailp vbi vss vss sky130_fd_pr__nfet_01v8 w=4.8 l=1 ad=1.39 as=1.39 pd=10.18 ps=10.18

* pair devices
* gates at vdd, so each tail sits near its load node, far above saturation; with a tail a side the two
* drains stay apart, and each adds about the drain capacitance of the injection pair device
xm3 outn vdd tailn vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xm4 outp vdd tailp vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
.ends inj_dummy
