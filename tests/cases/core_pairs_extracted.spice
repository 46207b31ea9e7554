* core, extracted by Magic: devices renumbered, channels either way round, pairs in two fingers
.subckt core pre_p pre_n inj_en nb_trim trim4 trim3 trim2 trim1 trim0 nb_d2s_ring nb_d2s_copy fb ring_clk ref
+ copy_aux vdd vss
X0 xring_s1n inj_p xring_xinj1_tail vss sky130_fd_pr__nfet_01v8 ad=0.58 pd=4.58 as=0.29 ps=2.29 w=2 l=0.15
X1 xring_xinj1_tail inj_p xring_s1n vss sky130_fd_pr__nfet_01v8 ad=0.29 pd=2.29 as=0.58 ps=4.58 w=2 l=0.15
X2 xring_s1p inj_n xring_xinj1_tail vss sky130_fd_pr__nfet_01v8 ad=0.58 pd=4.58 as=0.29 ps=2.29 w=2 l=0.15
X3 xring_s1p inj_n xring_xinj1_tail vss sky130_fd_pr__nfet_01v8 ad=0.58 pd=4.58 as=0.29 ps=2.29 w=2 l=0.15
X4 xring_xinj1_tail vbn vss vss sky130_fd_pr__nfet_01v8 ad=2.61 pd=18.58 as=2.61 ps=18.58 w=9 l=1
X5 xcopy_xcopy_injection inj_p xcopy_cn vss sky130_fd_pr__nfet_01v8 ad=1.16 pd=8.58 as=1.16 ps=8.58 w=4 l=0.15
X6 xcopy_cp inj_n xcopy_xcopy_injection vss sky130_fd_pr__nfet_01v8 ad=1.16 pd=8.58 as=1.16 ps=8.58 w=4 l=0.15
X7 xring_s1p xring_s4n xring_xstage1_tail vss sky130_fd_pr__nfet_01v8 ad=6.96 pd=48.58 as=6.96 ps=48.58 w=24 l=0.3
X8 xring_xstage1_tail xring_s4p xring_s1n vss sky130_fd_pr__nfet_01v8 ad=6.96 pd=48.58 as=6.96 ps=48.58 w=24 l=0.3
X9 xcopy_cp xcopy_cp vdd vdd sky130_fd_pr__pfet_01v8_lvt ad=2.32 pd=16.58 as=2.32 ps=16.58 w=8 l=0.7
X10 vdd xcopy_cn xcopy_cn vdd sky130_fd_pr__pfet_01v8_lvt ad=2.32 pd=16.58 as=2.32 ps=16.58 w=8 l=0.7
X11 xcopy_cp xcopy_g1p sky130_fd_pr__cap_mim_m3_1 w=22 l=22
X12 xcopy_cp xcopy_cm1 vss sky130_fd_pr__res_high_po_0p35 l=110
C0 xring_s1p vss 12.5f
C1 xring_s1p xcopy_cp 0.2f
C2 inj_p inj_n 1.1f
.ends
