.subckt preamp inp inn outp outn nb vdd vss

* input bias
* about 20 kohm, so vcm reaches the inputs through the electrode and pad capacitance within 1 us
xr1 inp vcm vss sky130_fd_pr__res_high_po w=0.35 l=22
xr2 inn vcm vss sky130_fd_pr__res_high_po w=0.35 l=22

* first stage
xstage1 inp inn mid_p mid_n cm1 vcmfb1 nb vdd vss pre_stage
xcmfb1 cm1 vcm vcmfb1 nb vdd vss cmfb_amp
* about 15 kohm across, which gives up 1.3 db of gain at 60 mhz for 2 db of supply rejection
* in the worst mismatch sample
xr5 mid_p mid_n vss sky130_fd_pr__res_high_po w=0.35 l=16

* coupling
* top plate on the first stage side, 1.4 pf and 50 kohm put the corner near 2.3 mhz
xc1 mid_p in2_p sky130_fd_pr__cap_mim_m3_1 w=26 l=26
xc2 mid_n in2_n sky130_fd_pr__cap_mim_m3_1 w=26 l=26
xr3 in2_p vcm vss sky130_fd_pr__res_high_po w=0.35 l=55
xr4 in2_n vcm vss sky130_fd_pr__res_high_po w=0.35 l=55

* second stage
xstage2 in2_p in2_n outp outn cm2 vcmfb2 nb vdd vss output_stage
xcmfb2 cm2 vcm vcmfb2 nb vdd vss cmfb_amp

xref vcm nb vdd vss cm_ref
.ends preamp
