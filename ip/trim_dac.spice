.subckt trim_dac nb trim4 trim3 trim2 trim1 trim0 vbn vbi vdd vss

* reference into the pmos diode
* one to one with the bias line, 10 ua
xm1 pref nb vss vss sky130_fd_pr__nfet_01v8 w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
* l=2 for the bit sources below, which are ratioed to it; 0.86 ua a micron puts the ring near 50 mhz at mid-range
xm2 pref pref vdd vdd sky130_fd_pr__pfet_01v8_lvt w=11.6 l=2 ad=3.36 as=3.36 pd=23.78 ps=23.78

* injection reference
* 10 ua into the vbi diode
xm3 vbi pref vdd vdd sky130_fd_pr__pfet_01v8_lvt w=11.6 l=2 ad=3.36 as=3.36 pd=23.78 ps=23.78
* shared by the replica's swing reference and amplifier tail
xm4 vbi vbi vss vss sky130_fd_pr__nfet_01v8 w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58

* fixed part of iss
* 25.6 ua, 77 percent of iss at code 16
xm5 vbn pref vdd vdd sky130_fd_pr__pfet_01v8_lvt w=29.7 l=2 ad=8.61 as=8.61 pd=60.58 ps=60.58

* binary-weighted bits
* 0.49 ua a code, so codes 0 to 31 move the ring about plus and minus 30 percent in 1 mhz steps
xm6 s0 pref vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.57 l=2 ad=0.165 as=0.165 pd=1.72 ps=1.72
xm7 s1 pref vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1.14 l=2 ad=0.331 as=0.331 pd=2.86 ps=2.86
xm8 s2 pref vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2.28 l=2 ad=0.661 as=0.661 pd=5.14 ps=5.14
xm9 s3 pref vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4.55 l=2 ad=1.32 as=1.32 pd=9.68 ps=9.68
xm10 s4 pref vdd vdd sky130_fd_pr__pfet_01v8_lvt w=9.1 l=2 ad=2.64 as=2.64 pd=18.78 ps=18.78

* bit switches
* wide nmos, because with its source on vbn a switch keeps only 0.15 v of overdrive at ss_cold
xm11 s0 trim0 vbn vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xm12 s1 trim1 vbn vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xm13 s2 trim2 vbn vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xm14 s3 trim3 vbn vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xm15 s4 trim4 vbn vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58

* vbn diode
* same as each ring tail
xm16 vbn vbn vss vss sky130_fd_pr__nfet_01v8 w=16 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58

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
.ends trim_dac
