.subckt bias ibias nb_preamp nb_trim nb_d2s_ring nb_d2s_copy vdd vss

* reference diode
* long l, so the sink copies well with its drain 0.3 v higher
xmref ibias ibias vss vss sky130_fd_pr__nfet_01v8 w=10 l=4 ad=2.9 as=2.9 pd=20.58 ps=20.58
* 1:1 into the pmos diode
xmsink pmir ibias vss vss sky130_fd_pr__nfet_01v8 w=10 l=4 ad=2.9 as=2.9 pd=20.58 ps=20.58

* pmos mirror
* lvt for headroom, l=4 so the 0.4 v drain offset costs little current
xmpd pmir pmir vdd vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=4 ad=5.8 as=5.8 pd=40.58 ps=40.58
* one 10 ua line a block
xmp1 np1 pmir vdd vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=4 ad=5.8 as=5.8 pd=40.58 ps=40.58
xmp2 np2 pmir vdd vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=4 ad=5.8 as=5.8 pd=40.58 ps=40.58
xmp3 np3 pmir vdd vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=4 ad=5.8 as=5.8 pd=40.58 ps=40.58
xmp4 np4 pmir vdd vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=4 ad=5.8 as=5.8 pd=40.58 ps=40.58

* line diodes
* nb unit, a separate diode a line so no block loads another
xmn1 np1 np1 vss vss sky130_fd_pr__nfet_01v8 w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
* the nb_trim diode matches the 80 um2 reference in trim_dac
xmn2 np2 np2 vss vss sky130_fd_pr__nfet_01v8 w=20 l=4 ad=5.8 as=5.8 pd=40.58 ps=40.58
xmn3 np3 np3 vss vss sky130_fd_pr__nfet_01v8 w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
xmn4 np4 np4 vss vss sky130_fd_pr__nfet_01v8 w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58

* line isolation
* about 10 kohm, with the decoupling a pole near 10 mhz against ripple
xr1 np1 nb_preamp vss sky130_fd_pr__res_high_po w=0.35 l=10
xr2 np2 nb_trim vss sky130_fd_pr__res_high_po w=0.35 l=10
xr3 np3 nb_d2s_ring vss sky130_fd_pr__res_high_po w=0.35 l=10
xr4 np4 nb_d2s_copy vss sky130_fd_pr__res_high_po w=0.35 l=10
* about 1.8 pf decoupling to vss
xc1 nb_preamp vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xc2 nb_trim vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xc3 nb_d2s_ring vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xc4 nb_d2s_copy vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30

* estimated wire load
cw1 pmir vss 10f
cw2 ibias vss 5f
cw3 np1 vss 5f
cw4 np2 vss 5f
cw5 np3 vss 5f
cw6 np4 vss 5f
.ends bias
