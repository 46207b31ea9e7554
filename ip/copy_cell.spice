.subckt copy_cell inp inn outp outn vbp vbn vbi vdd vss

* ring-stage loads and node capacitors
xm1 outp outp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=0.7 ad=2.32 as=2.32 pd=16.58 ps=16.58
xm2 outp vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=0.7 ad=2.32 as=2.32 pd=16.58 ps=16.58
xm3 outn outn vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=0.7 ad=2.32 as=2.32 pd=16.58 ps=16.58
xm4 outn vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=0.7 ad=2.32 as=2.32 pd=16.58 ps=16.58
xc1 outp vdd sky130_fd_pr__cap_mim_m3_1 w=15 l=15
xc2 outn vdd sky130_fd_pr__cap_mim_m3_1 w=15 l=15

* balanced dummy of the ring pair
* gates tied at vbp, so each load carries half of iss and sees the pair's drain capacitance
xm5 tail vbn vss vss sky130_fd_pr__nfet_01v8 w=16 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
xm6 outn vbp tail vss sky130_fd_pr__nfet_01v8 w=24 l=0.3 ad=6.96 as=6.96 pd=48.58 ps=48.58
xm7 outp vbp tail vss sky130_fd_pr__nfet_01v8 w=24 l=0.3 ad=6.96 as=6.96 pd=48.58 ps=48.58

* injection pair
* the ring's injection pair, wired the same way onto the same load
xm8 injection vbi vss vss sky130_fd_pr__nfet_01v8 w=9 l=1 ad=2.61 as=2.61 pd=18.58 ps=18.58
xm9 outn inp injection vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xm10 outp inn injection vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58

* estimated wire load
c1 outp vss 4f
c2 outn vss 4f
c3 tail vss 2f
c4 injection vss 2f
.ends copy_cell
