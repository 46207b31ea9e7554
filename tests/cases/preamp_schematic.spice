.subckt pre_stage inp inn outp outn cm vcmfb nb vdd vss
xm1 outn inp tail vss sky130_fd_pr__nfet_01v8 w=80 nf=8 l=0.5
.ends pre_stage
.subckt preamp inp inn outp outn nb vdd vss
xstage1 inp inn mid_p mid_n cm1 vcmfb1 nb vdd vss pre_stage
c1 mid_p vss 20f
.ends preamp
