.subckt det_filter up_rise up_fall dn_rise dn_fall fp fn vdd vss

* up side, first section
* about 25 kohm in all, so the pulse current stays near 10 ua at the largest duty; each half is 50 kohm
* and takes one detector, so middle_p averages the rising and the falling edges
xr1 up_rise middle_p vss sky130_fd_pr__res_high_po w=0.35 l=48.4
xr13 up_fall middle_p vss sky130_fd_pr__res_high_po w=0.35 l=48.4
* about 560 ff, tau near 14 ns against the 20 ns pfd period
xc1 middle_p vss sky130_fd_pr__cap_mim_m3_1 w=16.8 l=16.8

* up side, second section
* about 250 kohm in five segments, ten times the first
xr2 middle_p segment_p1 vss sky130_fd_pr__res_high_po w=0.35 l=49.8
xr3 segment_p1 segment_p2 vss sky130_fd_pr__res_high_po w=0.35 l=49.8
xr4 segment_p2 segment_p3 vss sky130_fd_pr__res_high_po w=0.35 l=49.8
xr5 segment_p3 segment_p4 vss sky130_fd_pr__res_high_po w=0.35 l=49.8
xr6 segment_p4 fp vss sky130_fd_pr__res_high_po w=0.35 l=49.8
* about 56 ff, a tenth of the first
xc2 fp vss sky130_fd_pr__cap_mim_m3_1 w=4.6 l=4.6

* dn side, same as the up side
xr7 dn_rise middle_n vss sky130_fd_pr__res_high_po w=0.35 l=48.4
xr14 dn_fall middle_n vss sky130_fd_pr__res_high_po w=0.35 l=48.4
xc3 middle_n vss sky130_fd_pr__cap_mim_m3_1 w=16.8 l=16.8
xr8 middle_n segment_n1 vss sky130_fd_pr__res_high_po w=0.35 l=49.8
xr9 segment_n1 segment_n2 vss sky130_fd_pr__res_high_po w=0.35 l=49.8
xr10 segment_n2 segment_n3 vss sky130_fd_pr__res_high_po w=0.35 l=49.8
xr11 segment_n3 segment_n4 vss sky130_fd_pr__res_high_po w=0.35 l=49.8
xr12 segment_n4 fn vss sky130_fd_pr__res_high_po w=0.35 l=49.8
xc4 fn vss sky130_fd_pr__cap_mim_m3_1 w=4.6 l=4.6

* estimated wire load
c1 middle_p vss 3f
c2 middle_n vss 3f
c3 segment_p1 vss 1f
c4 segment_p2 vss 1f
c5 segment_p3 vss 1f
c6 segment_p4 vss 1f
c7 segment_n1 vss 1f
c8 segment_n2 vss 1f
c9 segment_n3 vss 1f
c10 segment_n4 vss 1f
.ends det_filter
