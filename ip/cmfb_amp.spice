.subckt cmfb_amp cm vcm out nb vdd vss

* sensing pair
* same density as the stage pair, so the tails keep the cm_ref drop
xm1 mirror cm source_sense vss sky130_fd_pr__nfet_01v8 w=10 nf=2 l=0.5 ad=1.45 as=2.9 pd=10.58 ps=21.16
xm2 out vcm source_ref vss sky130_fd_pr__nfet_01v8 w=10 nf=2 l=0.5 ad=1.45 as=2.9 pd=10.58 ps=21.16

* split tails
* 10 ua each, the resistor between the sources carries no dc current and sets the loop gain
xm3 source_sense nb vss vss sky130_fd_pr__nfet_01v8 w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
xm4 source_ref nb vss vss sky130_fd_pr__nfet_01v8 w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
xr1 source_sense source_ref vss sky130_fd_pr__res_high_po w=0.35 l=8

* diode loads
* half the controlled stage load, same l
xm5 mirror mirror vdd vdd sky130_fd_pr__pfet_01v8 w=6 nf=3 l=0.5 ad=1.16 as=1.16 pd=9.16 ps=9.16
xm6 out out vdd vdd sky130_fd_pr__pfet_01v8 w=6 nf=3 l=0.5 ad=1.16 as=1.16 pd=9.16 ps=9.16
.ends cmfb_amp
