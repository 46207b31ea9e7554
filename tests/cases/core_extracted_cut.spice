* core, extracted by Magic: a cut of build/extracted/core.spice for the power bench's tests
.subckt core pre_p pre_n inj_en nb_trim trim4 trim3 trim2 trim1 trim0 nb_d2s_ring nb_d2s_copy fb ring_clk ref copy_aux vdd vss
X0 xtrim_s3 xtrim_pcomp vdd vdd sky130_fd_pr__pfet_01v8_lvt ad=0.58 pd=4.58 as=0.58 ps=4.58 w=2 l=2
X1 xring_g1p xring_cm1 vss sky130_fd_pr__res_high_po_0p35 l=110
X3 xring_s1p vdd sky130_fd_pr__cap_mim_m3_1 l=15 w=15
X5 vdd vbp xring_s3p vdd sky130_fd_pr__pfet_01v8_lvt ad=0.58 pd=4.29 as=1.16 ps=8.58 w=4 l=0.7
X6 vdd vdd vdd vdd sky130_fd_pr__pfet_01v8_lvt ad=0.58 pd=4.58 as=171.4944 ps=1.29698k w=2 l=2
X9 xd2s_copy_tail copyn xd2s_copy_mirror vss sky130_fd_pr__nfet_01v8 ad=0.6525 pd=4.79 as=1.305 ps=9.58 w=4.5 l=0.3
X12 vdd vdd vdd vdd sky130_fd_pr__pfet_01v8 ad=0.58 pd=4.58 as=0 ps=0 w=2 l=0.15
X15 inj_p inj_en inj_n vdd sky130_fd_pr__pfet_01v8 ad=1.16 pd=8.58 as=1.16 ps=8.58 w=4 l=0.15
X17 xreplica_replica vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt ad=1.16 pd=8.58 as=0.58 ps=4.29 w=4 l=0.7
X19 xcopy_dp xcopy_dp vdd vdd sky130_fd_pr__pfet_01v8_lvt ad=1.16 pd=8.58 as=0.58 ps=4.29 w=4 l=0.7
X30 vdd xd2s_ring_mirror xd2s_ring_fold vdd sky130_fd_pr__pfet_01v8_lvt ad=0.435 pd=3.29 as=0.87 ps=6.58 w=3 l=0.35
X59 inj_n vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt ad=1.16 pd=8.58 as=0.58 ps=4.29 w=4 l=0.7
X78 vbp vdd sky130_fd_pr__cap_mim_m3_1 l=47.4 w=47.4
X134 vdd inj_p inj_p vdd sky130_fd_pr__pfet_01v8_lvt ad=0.58 pd=4.29 as=1.16 ps=8.58 w=4 l=0.7
X148 xlimiter_gatep vdd vss sky130_fd_pr__res_high_po_0p35 l=110
Cw12 copy_aux vdd 3.15193e-15
Cw42 copyn vdd 6.20712e-15
.ends core
