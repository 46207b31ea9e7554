.subckt copy_path inp inn outp outn vbp vbn vbi vdd vss

* copy cell
* injection tail on vbn as in the ring, so iinj follows iss at every code
xcopy inp inn cp cn vbp vbn vbn vdd vss copy_cell

* dummy stage-2 input
* a whole ring stage with its dummy injection pair, so its input loads the copy node as stage 2 loads s1
xdummy cp cn dp dn vbp vbn vdd vss delay_cell
xinjd dp dn vbn vdd vss inj_dummy

* coupling into buffer 1
* each stage gains more at dc than at 60 mhz, so every stage is ac coupled and its gates take the common
* mode of the stage before; only the d2s offset then reaches the decision
* about 1 pf, a corner near 1.5 mhz with the bias resistors
xc1 cp g1p sky130_fd_pr__cap_mim_m3_1 w=22 l=22
xc2 cn g1n sky130_fd_pr__cap_mim_m3_1 w=22 l=22
* about 100 kohm each, a light load on the copy node
xr1 cp cm1 vss sky130_fd_pr__res_high_po w=0.35 l=110
xr2 cn cm1 vss sky130_fd_pr__res_high_po w=0.35 l=110
xr3 cm1 g1p vss sky130_fd_pr__res_high_po w=0.35 l=110
xr4 cm1 g1n vss sky130_fd_pr__res_high_po w=0.35 l=110

* buffer 1, twin of the ring's tap buffer
xbuffer1 g1p g1n b1p b1n vbp vbn vdd vss delay_cell
xinjb1 b1p b1n vbn vdd vss inj_dummy

* coupling into buffer 2, same as into buffer 1
xc3 b1p g2p sky130_fd_pr__cap_mim_m3_1 w=22 l=22
xc4 b1n g2n sky130_fd_pr__cap_mim_m3_1 w=22 l=22
xr5 b1p cm2 vss sky130_fd_pr__res_high_po w=0.35 l=110
xr6 b1n cm2 vss sky130_fd_pr__res_high_po w=0.35 l=110
xr7 cm2 g2p vss sky130_fd_pr__res_high_po w=0.35 l=110
xr8 cm2 g2n vss sky130_fd_pr__res_high_po w=0.35 l=110

* buffer 2
xbuffer2 g2p g2n b2p b2n vbp vbn vdd vss delay_cell
xinjb2 b2p b2n vbn vdd vss inj_dummy

* coupling into the d2s, same as into buffer 1
xc5 b2p outp sky130_fd_pr__cap_mim_m3_1 w=22 l=22
xc6 b2n outn sky130_fd_pr__cap_mim_m3_1 w=22 l=22
xr9 b2p cm3 vss sky130_fd_pr__res_high_po w=0.35 l=110
xr10 b2n cm3 vss sky130_fd_pr__res_high_po w=0.35 l=110
xr11 cm3 outp vss sky130_fd_pr__res_high_po w=0.35 l=110
xr12 cm3 outn vss sky130_fd_pr__res_high_po w=0.35 l=110
.ends copy_path
