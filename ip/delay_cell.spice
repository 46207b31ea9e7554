.subckt delay_cell inp inn outp outn vbp vbn vdd vss

* tail
* same size as the trim_dac diode, so the tail copies iss one to one; l=1 for matching
xm1 tail vbn vss vss sky130_fd_pr__nfet_01v8 w=16 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58

* pair
* l=0.3 and 7 um2 a device for matching, at three times the gate load of a minimum pair
xm2 outn inp tail vss sky130_fd_pr__nfet_01v8 w=24 l=0.3 ad=6.96 as=6.96 pd=48.58 ps=48.58
xm3 outp inn tail vss sky130_fd_pr__nfet_01v8 w=24 l=0.3 ad=6.96 as=6.96 pd=48.58 ps=48.58

* symmetric loads
* lvt, l=0.7 for matching; the diode and the vbp-gated device share the current, which sets the swing.
* vbp device as wide as the diode: at 16 um its overdrive fell so low at ss, 0 c, low passives that
* the stage gain at code 0 was 1.46 and the ring did not start; at 8 um it is 1.72
xm4 outp outp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=0.7 ad=2.32 as=2.32 pd=16.58 ps=16.58
xm5 outp vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=0.7 ad=2.32 as=2.32 pd=16.58 ps=16.58
xm6 outn outn vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=0.7 ad=2.32 as=2.32 pd=16.58 ps=16.58
xm7 outn vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=0.7 ad=2.32 as=2.32 pd=16.58 ps=16.58

* node capacitors
* about 450 ff to vdd, sets the stage delay near 2.5 ns; tied to vdd because the loads are
xc1 outp vdd sky130_fd_pr__cap_mim_m3_1 w=12.6 l=12.6
xc2 outn vdd sky130_fd_pr__cap_mim_m3_1 w=12.6 l=12.6
.ends delay_cell
