.subckt trim_dac nb trim4 trim3 trim2 trim1 trim0 vbn vbi vdd vss

* reference into the pmos diode
* same device as the nb_trim diode in bias, 10 ua
xm1 pref nb vss vss sky130_fd_pr__nfet_01v8 w=20 l=4 ad=5.8 as=5.8 pd=40.58 ps=40.58
xm2 pref pref vdd vdd sky130_fd_pr__pfet_01v8_lvt w=11.6 l=2 ad=3.36 as=3.36 pd=23.78 ps=23.78

* injection reference
* 10 ua into the vbi diode
xm3 vbi pref vdd vdd sky130_fd_pr__pfet_01v8_lvt w=11.6 l=2 ad=3.36 as=3.36 pd=23.78 ps=23.78
* shared by the replica's swing reference and amplifier tail
xm4 vbi vbi vss vss sky130_fd_pr__nfet_01v8 w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58

* tracking reference
* the ring runs near its small-signal limit, where its frequency falls with the load mobility and with
* the node capacitors, so iss must rise when hot and when the passives are high. the follower passes
* (10 ua x xr1 - vgs) / xr2, which rises as vgs falls when hot and as the poly rises with the mim.
* it amplifies the error of the 10 ua about tenfold, hence the long xm5 and the 80 um2 xm1
xm5 gate pref vdd vdd sky130_fd_pr__pfet_01v8_lvt w=46.4 l=8 ad=13.5 as=13.5 pd=93.38 ps=93.38
* about 41 kohm, 0.37 v at tt
xr1 gate vss vss sky130_fd_pr__res_high_po w=0.35 l=40
* wide, so it sits in weak inversion with the largest vgs tempco
xm6 pcomp gate source vss sky130_fd_pr__nfet_01v8_lvt w=40 l=1 ad=11.6 as=11.6 pd=80.58 ps=80.58
* about 34 kohm; 0.6 ua at tt, none at ss 0 c with low passives, 2.4 ua at ff 85 c with high
xr2 source vss vss sky130_fd_pr__res_high_po w=0.35 l=33
* fixed share, four reference devices in series, 2.3 ua
xm7 pcomp nb fixed1 vss sky130_fd_pr__nfet_01v8 w=20 l=4 ad=5.8 as=5.8 pd=40.58 ps=40.58
xm8 fixed1 nb fixed2 vss sky130_fd_pr__nfet_01v8 w=20 l=4 ad=5.8 as=5.8 pd=40.58 ps=40.58
xm9 fixed2 nb fixed3 vss sky130_fd_pr__nfet_01v8 w=20 l=4 ad=5.8 as=5.8 pd=40.58 ps=40.58
xm10 fixed3 nb vss vss sky130_fd_pr__nfet_01v8 w=20 l=4 ad=5.8 as=5.8 pd=40.58 ps=40.58
* iss is mirrored from this diode, so a trim step keeps its share of iss at every corner
xm11 pcomp pcomp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2.91 l=2 ad=0.844 as=0.844 pd=6.4 ps=6.4

* fixed part of iss
* 68 percent of iss at code 16
xm12 vbn pcomp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=25.8 l=2 ad=7.48 as=7.48 pd=52.18 ps=52.18

* binary-weighted bits
* 2 percent of iss at code 16 a code, so codes 0 to 31 move the ring about plus and minus 25 percent
xm13 s0 pcomp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.76 l=2 ad=0.22 as=0.22 pd=2.1 ps=2.1
xm14 s1 pcomp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1.51 l=2 ad=0.438 as=0.438 pd=3.6 ps=3.6
xm15 s2 pcomp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=3.02 l=2 ad=0.876 as=0.876 pd=6.62 ps=6.62
xm16 s3 pcomp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=6.05 l=2 ad=1.75 as=1.75 pd=12.68 ps=12.68
xm17 s4 pcomp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=12.1 l=2 ad=3.51 as=3.51 pd=24.78 ps=24.78

* bit switches
* wide nmos, because with its source on vbn a switch keeps only 0.15 v of overdrive at ss_cold
xm18 s0 trim0 vbn vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xm19 s1 trim1 vbn vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xm20 s2 trim2 vbn vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xm21 s3 trim3 vbn vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xm22 s4 trim4 vbn vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58

* vbn diode
* same as each ring tail
xm23 vbn vbn vss vss sky130_fd_pr__nfet_01v8 w=16 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58

* decoupling
* about 1.8 pf on each bias line, against coupling from the switching tails
xc1 vbn vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xc2 vbi vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30

* estimated wire load
c1 pref vss 10f
c2 s0 vss 2f
c3 s1 vss 2f
c4 s2 vss 2f
c5 s3 vss 2f
c6 s4 vss 2f
c7 gate vss 5f
c8 source vss 3f
c9 pcomp vss 10f
c10 fixed1 vss 1f
c11 fixed2 vss 1f
c12 fixed3 vss 1f
.ends trim_dac
