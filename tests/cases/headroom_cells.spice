* two cells for the headroom bench's netlist readers
.subckt half_cell out vbn vdd vss
xm1 tail vbn vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XM2 out out vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=0.7 ad=2.32 as=2.32 pd=16.58 ps=16.58
xc1 out vdd sky130_fd_pr__cap_mim_m3_1 w=15 l=15
c1 tail vss 2f
.ends half_cell

.subckt half_cell_twin out vbn vdd vss
xm1 out vbn vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
.ends half_cell_twin
