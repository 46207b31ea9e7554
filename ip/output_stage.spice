.subckt output_stage inp inn outp outn cm vcmfb nb vdd vss

* input pair
* short and narrow, because its gate and miller capacitance divides the coupled signal with the
* coupling capacitors; its offset is blocked by the limiter's coupling
xm1 outn inp tail vss sky130_fd_pr__nfet_01v8 w=32 nf=8 l=0.3 ad=4.64 as=5.8 pd=34.32 ps=42.9
xm2 outp inn tail vss sky130_fd_pr__nfet_01v8 w=32 nf=8 l=0.3 ad=4.64 as=5.8 pd=34.32 ps=42.9

* tail
* 160 ua, 16 times the nb diode
xm3 tail nb vss vss sky130_fd_pr__nfet_01v8 w=80 nf=8 l=1 ad=11.6 as=14.5 pd=82.32 ps=102.9

* fixed loads
* 60 ua each from a local diode, long l for matching and low gds
xm4 outn load_bias vdd vdd sky130_fd_pr__pfet_01v8 w=24 nf=6 l=1.5 ad=3.48 as=4.64 pd=25.74 ps=34.32
xm5 outp load_bias vdd vdd sky130_fd_pr__pfet_01v8 w=24 nf=6 l=1.5 ad=3.48 as=4.64 pd=25.74 ps=34.32

* controlled loads
* 20 ua each, twice the cmfb_amp diode
xm6 outn vcmfb vdd vdd sky130_fd_pr__pfet_01v8 w=12 nf=6 l=0.5 ad=1.74 as=2.32 pd=13.74 ps=18.32
xm7 outp vcmfb vdd vdd sky130_fd_pr__pfet_01v8 w=12 nf=6 l=0.5 ad=1.74 as=2.32 pd=13.74 ps=18.32

* load bias
xm8 load_bias nb vss vss sky130_fd_pr__nfet_01v8 w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
xm9 load_bias load_bias vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
* about 1 pf to vdd keeps the load gates on the supply at the ripple frequencies
xc1 load_bias vdd sky130_fd_pr__cap_mim_m3_1 w=32 l=32

* common-mode sensing
xr1 outp cm vss sky130_fd_pr__res_high_po w=0.35 l=24
xr2 outn cm vss sky130_fd_pr__res_high_po w=0.35 l=24
* about 100 ff across each sensing resistor, more than in the first stage, because the sensing
* pole of this loop lies nearer its crossing
xc2 outp cm sky130_fd_pr__cap_mim_m3_1 w=7 l=7
xc3 outn cm sky130_fd_pr__cap_mim_m3_1 w=7 l=7
.ends output_stage
