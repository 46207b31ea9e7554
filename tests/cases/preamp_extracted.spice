* preamp, extracted by Magic
.subckt preamp inp inn outp outn nb vdd vss
X0 outn inp tail vss sky130_fd_pr__nfet_01v8 ad=2.9 pd=20.58 as=1.45 ps=10.29 w=10 l=0.5
X1 outp inn tail vss sky130_fd_pr__nfet_01v8 ad=2.9 pd=20.58 as=1.45 ps=10.29 w=10 l=0.5
X2 inp vcm vss sky130_fd_pr__res_high_po_0p35 l=22
Cw0 outp outn 2.5e-15
Cw1 inp vss
+ 1.5f
.ends preamp
