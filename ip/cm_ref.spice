.subckt cm_ref vcm nb vdd vss

* current into the replica
xm1 mirror nb vss vss sky130_fd_pr__nfet_01v8 w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
xm2 mirror mirror vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
* 40 ua, four times the mirror, because vcm charges the 22 pf of electrodes and pads through the input
* bias resistors at start-up, which 10 ua took 6 us to do
xm3 vcm mirror vdd vdd sky130_fd_pr__pfet_01v8 w=20 nf=4 l=1 ad=2.9 as=3.63 pd=23.16 ps=28.95

* replica of a pair device over a tail drop
* pair density at 40 ua, so vcm sits one pair gate-source voltage over the drop
xm4 vcm vcm drop vss sky130_fd_pr__nfet_01v8 w=40 nf=8 l=0.5 ad=5.8 as=7.25 pd=42.32 ps=52.9
* about 6.3 kohm, 0.25 v of tail headroom at 40 ua
xr1 drop vss vss sky130_fd_pr__res_high_po w=1.41 l=27

* decoupling
* nmos capacitor, about 0.8 pf, holds vcm against supply steps
xm5 vss vcm vss vss sky130_fd_pr__nfet_01v8 w=10 l=10 ad=2.9 as=2.9 pd=20.58 ps=20.58
.ends cm_ref
