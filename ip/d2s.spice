.subckt d2s inp inn out aux nb vdd vss

* input pair
* tail, 20 ua from nb
xm1 tail nb vss vss sky130_fd_pr__nfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
* 2.7 um2 a device, because its offset against the 60 mv copy signal moves the edges of ref
xm2 fold inp tail vss sky130_fd_pr__nfet_01v8 w=9 l=0.3 ad=2.61 as=2.61 pd=18.58 ps=18.58
xm3 mirror inn tail vss sky130_fd_pr__nfet_01v8 w=9 l=0.3 ad=2.61 as=2.61 pd=18.58 ps=18.58
* lvt load, low vsg leaves room above the pair; three times the area of the first cut for matching
xm4 mirror mirror vdd vdd sky130_fd_pr__pfet_01v8_lvt w=6 l=0.35 ad=1.74 as=1.74 pd=12.58 ps=12.58
xm5 fold mirror vdd vdd sky130_fd_pr__pfet_01v8_lvt w=6 l=0.35 ad=1.74 as=1.74 pd=12.58 ps=12.58

* gain stage
* twice the load, 20 ua at balance
xm6 edge fold vdd vdd sky130_fd_pr__pfet_01v8_lvt w=12 l=0.35 ad=3.48 as=3.48 pd=24.58 ps=24.58
* 20 ua sink, only the falling edge waits on it
xm7 edge nb vss vss sky130_fd_pr__nfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58

* restoring inverter
* small, light load on edge
xm8 sharp edge vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xm9 sharp edge vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.94 ps=3.94

* output and twin
* drives the pfd clock inputs
xm10 out sharp vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xm11 out sharp vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
* same as the output inverter
xm12 aux sharp vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xm13 aux sharp vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
.ends
