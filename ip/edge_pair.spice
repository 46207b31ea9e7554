.subckt edge_pair ref fb up_rise dn_rise up_fall dn_fall vdd vss

* rising edges
xrise ref fb up_rise dn_rise vdd vss pfd

* input inverters
* pfd input size, so ref and fb each see one inverter and one pfd input and their delays stay equal
xm1 ref_b ref vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xm2 ref_b ref vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xm3 fb_b fb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xm4 fb_b fb vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* falling edges
* cleared while ref and fb are both high, the inverted form of the rising detector's clear
xfall ref_b fb_b up_fall dn_fall vdd vss pfd

* estimated wire load
c1 ref_b vss 3f
c2 fb_b vss 3f
.ends edge_pair
