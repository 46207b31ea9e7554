.subckt replica_bias vbn vbi vbp vdd vss

* replica half cell
* a delay-cell tail, its pair device held on and the injection tail, so the load carries iss + iinj
xm1 tail vbn vss vss sky130_fd_pr__nfet_01v8 w=16 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
xm2 tail vbn vss vss sky130_fd_pr__nfet_01v8 w=9 l=1 ad=2.61 as=2.61 pd=18.58 ps=18.58
* gate at vdd as in a fully switched ring pair
xm3 replica vdd tail vss sky130_fd_pr__nfet_01v8 w=24 l=0.3 ad=6.96 as=6.96 pd=48.58 ps=48.58
xm4 replica replica vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=0.7 ad=2.32 as=2.32 pd=16.58 ps=16.58
xm5 replica vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=0.7 ad=2.32 as=2.32 pd=16.58 ps=16.58

* swing reference
* 10 ua through about 39 kohm to vdd, 0.43 v at tt; at 0.63 v (ff, 85 c, high passives) the load
* diodes conduct, the ring leaves its small-signal range and ran at 22 mhz at code 16
xm11 reference vbi vss vss sky130_fd_pr__nfet_01v8 w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
xr1 vdd reference vss sky130_fd_pr__res_high_po w=0.35 l=38

* error amplifier
* drives vbp until the replica node at full current sits at the reference
* standard-vt pair, so its common source sits low enough for xm8, whose drain is vbp, to stay saturated at
* code 31 (an lvt pair left it 39 mv at ss_cold); the tail keeps over 0.2 v with the inputs 0.45 v below vdd
* 10 ua, which with the 9 pf below keeps the loop's crossing under the replica node's pole at ss_cold
xm6 amp_tail vbi vss vss sky130_fd_pr__nfet_01v8 w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
xm7 mirror replica amp_tail vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xm8 vbp reference amp_tail vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
* l=1 for gain
xm9 mirror mirror vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xm10 vbp mirror vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* compensation
* about 15 pf to vdd, the dominant pole, and it holds vbp to vdd under ripple; in four quarters, so the layout
* places them as two mirrored pairs. 9 pf left 51.7 deg at ss_cold, code 0, on the extracted core, where about
* 40 ff of wiring on the replica node took 12 deg
xc1 vbp vdd sky130_fd_pr__cap_mim_m3_1 w=44 l=44
xc2 vbp vdd sky130_fd_pr__cap_mim_m3_1 w=44 l=44
xc3 vbp vdd sky130_fd_pr__cap_mim_m3_1 w=44 l=44
xc4 vbp vdd sky130_fd_pr__cap_mim_m3_1 w=44 l=44
.ends replica_bias
