.subckt delay_cell inp inn outp outn vbp vbn vdd vss

* tail
* same size as the trim_dac diode, so the tail copies iss one to one
xm1 tail vbn vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58

* pair
* short and narrow, 0.6 v of input steers the whole tail with little gate load
xm2 outn inp tail vss sky130_fd_pr__nfet_01v8 w=16 l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58
xm3 outp inn tail vss sky130_fd_pr__nfet_01v8 w=16 l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58

* symmetric loads
* lvt, 30 ua each at about 0.62 v source-gate, which sets the swing from vdd down to vbp
xm4 outp outp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
xm5 outp vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 ad=2.32 as=2.32 pd=16.58 ps=16.58
xm6 outn outn vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
xm7 outn vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 ad=2.32 as=2.32 pd=16.58 ps=16.58

* node capacitors
* about 460 ff to vdd, sets the stage delay near 2.5 ns; tied to vdd because the loads are
xc1 outp vdd sky130_fd_pr__cap_mim_m3_1 w=15 l=15
xc2 outn vdd sky130_fd_pr__cap_mim_m3_1 w=15 l=15

* estimated wire load
c1 outp vss 4f
c2 outn vss 4f
c3 tail vss 2f
.ends delay_cell
