* core, extracted by Magic, cut down to the units that the unit tests read
.subckt core pre_p pre_n inj_en nb_trim trim4 trim3 trim2 trim1 trim0 nb_d2s_ring nb_d2s_copy fb ring_clk ref copy_aux
+ vdd vss
X0 xreplica_replica vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt ad=1.16 pd=8.58 as=0.58 ps=4.29 w=4 l=0.7
X1 vdd vbp xreplica_replica vdd sky130_fd_pr__pfet_01v8_lvt ad=0.58 pd=4.29 as=1.16 ps=8.58 w=4 l=0.7
X2 vdd xreplica_replica xreplica_replica vdd sky130_fd_pr__pfet_01v8_lvt ad=0.58 pd=4.29 as=1.16 ps=8.58 w=4 l=0.7
X3 xreplica_replica xreplica_replica vdd vdd sky130_fd_pr__pfet_01v8_lvt ad=1.16 pd=8.58 as=0.58 ps=4.29 w=4 l=0.7
X4 vss vbn vbn vss sky130_fd_pr__nfet_01v8 ad=1.16 pd=8.29 as=2.32 ps=16.58 w=8 l=1
X5 vbn vbn vss vss sky130_fd_pr__nfet_01v8 ad=2.32 pd=16.58 as=1.16 ps=8.29 w=8 l=1
X6 xring_xstage1_tail vbn vss vss sky130_fd_pr__nfet_01v8 ad=2.32 pd=16.58 as=1.16 ps=8.29 w=8 l=1
X7 vss vbn xring_xstage1_tail vss sky130_fd_pr__nfet_01v8 ad=1.16 pd=8.29 as=2.32 ps=16.58 w=8 l=1
X8 vss vss vss vss sky130_fd_pr__nfet_01v8 ad=1.16 pd=8.58 as=0 ps=0 w=4 l=1
X9 vbp vdd sky130_fd_pr__cap_mim_m3_1 l=47.4 w=47.4
X10 xtrim_gate vss vss sky130_fd_pr__res_high_po_0p35 l=40
C0 vbp vdd 467.26f
C1 xreplica_replica vss
+ 57.24f
C2 vbn vss 151.45f
.ends core
