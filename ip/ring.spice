.subckt ring inj_p inj_n tapp tapn vbp vbn vbi vdd vss

* four stages, the last pair crossed
xstage1 s4n s4p s1p s1n vbp vbn vdd vss delay_cell
xstage2 s1p s1n s2p s2n vbp vbn vdd vss delay_cell
xstage3 s2p s2n s3p s3n vbp vbn vdd vss delay_cell
xstage4 s3p s3n s4p s4n vbp vbn vdd vss delay_cell

* injection on stage 1, dummies on the others
* the dummies keep iss + iinj in every load
xinj1 inj_p inj_n s1p s1n vbn vss inj_pair
xinj2 s2p s2n vbn vdd vss inj_dummy
xinj3 s3p s3n vbn vdd vss inj_dummy
xinj4 s4p s4n vbn vdd vss inj_dummy

* tap buffers
* coupled exactly as the copy path, so both paths keep the same delay and s1 the same load as the copy node
* about 1 pf and 100 kohm, as in the copy path
xc1 s1p g1p sky130_fd_pr__cap_mim_m3_1 w=22 l=22
xc2 s1n g1n sky130_fd_pr__cap_mim_m3_1 w=22 l=22
xr1 s1p cm1 vss sky130_fd_pr__res_high_po w=0.35 l=110
xr2 s1n cm1 vss sky130_fd_pr__res_high_po w=0.35 l=110
xr3 cm1 g1p vss sky130_fd_pr__res_high_po w=0.35 l=110
xr4 cm1 g1n vss sky130_fd_pr__res_high_po w=0.35 l=110
xbuffer1 g1p g1n b1p b1n vbp vbn vdd vss delay_cell
xinjb1 b1p b1n vbn vdd vss inj_dummy
xc3 b1p g2p sky130_fd_pr__cap_mim_m3_1 w=22 l=22
xc4 b1n g2n sky130_fd_pr__cap_mim_m3_1 w=22 l=22
xr5 b1p cm2 vss sky130_fd_pr__res_high_po w=0.35 l=110
xr6 b1n cm2 vss sky130_fd_pr__res_high_po w=0.35 l=110
xr7 cm2 g2p vss sky130_fd_pr__res_high_po w=0.35 l=110
xr8 cm2 g2n vss sky130_fd_pr__res_high_po w=0.35 l=110
xbuffer2 g2p g2n b2p b2n vbp vbn vdd vss delay_cell
xinjb2 b2p b2n vbn vdd vss inj_dummy
xc5 b2p tapp sky130_fd_pr__cap_mim_m3_1 w=22 l=22
xc6 b2n tapn sky130_fd_pr__cap_mim_m3_1 w=22 l=22
xr9 b2p cm3 vss sky130_fd_pr__res_high_po w=0.35 l=110
xr10 b2n cm3 vss sky130_fd_pr__res_high_po w=0.35 l=110
xr11 cm3 tapp vss sky130_fd_pr__res_high_po w=0.35 l=110
xr12 cm3 tapn vss sky130_fd_pr__res_high_po w=0.35 l=110
.ends ring
