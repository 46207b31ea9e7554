.subckt limiter inp inn outp outn vbp vbn inj_en vdd vss

* ac coupling
* about 1 pf against 100 kohm, a corner near 1.6 mhz, below the 5 mb/s data
xc1 inp gatep sky130_fd_pr__cap_mim_m3_1 w=22 l=22
xc2 inn gaten sky130_fd_pr__cap_mim_m3_1 w=22 l=22
* inputs biased at vdd, so the first pair sits as high as a ring pair and needs no reference
xr1 vdd gatep vss sky130_fd_pr__res_high_po w=0.35 l=110
xr2 vdd gaten vss sky130_fd_pr__res_high_po w=0.35 l=110

* first cell
* delay-cell tail and loads, so the swing is the ring's
xm1 tail1 vbn vss vss sky130_fd_pr__nfet_01v8 w=16 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
* l=0.3 and 7 um2 a device, because its offset turns into duty error at the injection pair
xm2 middlen gatep tail1 vss sky130_fd_pr__nfet_01v8 w=24 l=0.3 ad=6.96 as=6.96 pd=48.58 ps=48.58
xm3 middlep gaten tail1 vss sky130_fd_pr__nfet_01v8 w=24 l=0.3 ad=6.96 as=6.96 pd=48.58 ps=48.58
xm4 middlep middlep vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=0.7 ad=2.32 as=2.32 pd=16.58 ps=16.58
xm5 middlep vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=0.7 ad=2.32 as=2.32 pd=16.58 ps=16.58
xm6 middlen middlen vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=0.7 ad=2.32 as=2.32 pd=16.58 ps=16.58
xm7 middlen vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=0.7 ad=2.32 as=2.32 pd=16.58 ps=16.58
* dummy injection pair, so the loads carry iss + iinj as in the ring
* as the ring's dummies: a half tail a side under a device gated at vdd, which keeps both tails saturated
xm8 dummy1n vbn vss vss sky130_fd_pr__nfet_01v8 w=4.8 l=1 ad=1.39 as=1.39 pd=10.18 ps=10.18
xm9 middlen vdd dummy1n vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xm10 middlep vdd dummy1p vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xm23 dummy1p vbn vss vss sky130_fd_pr__nfet_01v8 w=4.8 l=1 ad=1.39 as=1.39 pd=10.18 ps=10.18

* second cell
* a ring stage without its node capacitors, so the edges into the injection pair stay fast
xm11 tail2 vbn vss vss sky130_fd_pr__nfet_01v8 w=16 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
xm12 outn middlep tail2 vss sky130_fd_pr__nfet_01v8 w=24 l=0.3 ad=6.96 as=6.96 pd=48.58 ps=48.58
xm13 outp middlen tail2 vss sky130_fd_pr__nfet_01v8 w=24 l=0.3 ad=6.96 as=6.96 pd=48.58 ps=48.58
xm14 outp outp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=0.7 ad=2.32 as=2.32 pd=16.58 ps=16.58
xm15 outp vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=0.7 ad=2.32 as=2.32 pd=16.58 ps=16.58
xm16 outn outn vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=0.7 ad=2.32 as=2.32 pd=16.58 ps=16.58
xm17 outn vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=0.7 ad=2.32 as=2.32 pd=16.58 ps=16.58
xm18 dummy2n vbn vss vss sky130_fd_pr__nfet_01v8 w=4.8 l=1 ad=1.39 as=1.39 pd=10.18 ps=10.18
xm19 outn vdd dummy2n vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xm20 outp vdd dummy2p vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xm24 dummy2p vbn vss vss sky130_fd_pr__nfet_01v8 w=4.8 l=1 ad=1.39 as=1.39 pd=10.18 ps=10.18

* injection enable
* inj_en low shorts both cells' outputs, so the injection pair sees no tone while iinj keeps flowing;
* two switches in series attenuate far more than one across the output alone
xm21 middlep inj_en middlen vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xm22 outp inj_en outn vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
.ends limiter
