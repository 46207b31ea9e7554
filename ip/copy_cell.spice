.subckt copy_cell inp inn outp outn vbp vbn vbi vdd vss

* ring-stage loads and node capacitors
xm1 outp outp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=0.7 ad=2.32 as=2.32 pd=16.58 ps=16.58
xm2 outp vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=0.7 ad=2.32 as=2.32 pd=16.58 ps=16.58
xm3 outn outn vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=0.7 ad=2.32 as=2.32 pd=16.58 ps=16.58
xm4 outn vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=0.7 ad=2.32 as=2.32 pd=16.58 ps=16.58
xc1 outp vdd sky130_fd_pr__cap_mim_m3_1 w=12.6 l=12.6
xc2 outn vdd sky130_fd_pr__cap_mim_m3_1 w=12.6 l=12.6

* balanced dummy of the ring pair
* gates at vdd, each device over its own half tail: each load carries half of iss with the tail far above
* saturation and sees about the drain capacitance of a ring pair device, less than a diode would; on one
* shared tail the two devices would join outp and outn
* tails 8.1 rather than 8 for the nfet's short effective width, as in the dummy injection pair
xm5 tailn vbn vss vss sky130_fd_pr__nfet_01v8 w=8.1 l=1 ad=2.35 as=2.35 pd=16.78 ps=16.78
xm6 outn vdd tailn vss sky130_fd_pr__nfet_01v8 w=24 l=0.3 ad=6.96 as=6.96 pd=48.58 ps=48.58
xm7 outp vdd tailp vss sky130_fd_pr__nfet_01v8 w=24 l=0.3 ad=6.96 as=6.96 pd=48.58 ps=48.58
xm11 tailp vbn vss vss sky130_fd_pr__nfet_01v8 w=8.1 l=1 ad=2.35 as=2.35 pd=16.78 ps=16.78

* injection pair
* the ring's injection pair, wired the same way onto the same load
xm8 injection vbi vss vss sky130_fd_pr__nfet_01v8 w=9 l=1 ad=2.61 as=2.61 pd=18.58 ps=18.58
xm9 outn inp injection vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xm10 outp inn injection vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
.ends copy_cell
