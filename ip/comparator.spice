.subckt comparator fp fn clk data vdd vss

* clock buffer
* small first stage, light load on the bench clock
xm1 clock_1 clk vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xm2 clock_1 clk vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xm3 clock_2 clock_1 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xm4 clock_2 clock_1 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
* drives the tail switch and the four reset switches
xm5 clock_b clock_2 vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xm6 clock_b clock_2 vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58

* pre-amplifier
* static, so the filter sees one fixed gate load and the latch's kick falls on the pre-amplifier outputs
* tail resistor, about 150 kohm, near 6 ua at tt
xr1 vdd tail_1 vss sky130_fd_pr__res_high_po w=0.35 l=49.8
xr2 tail_1 tail_2 vss sky130_fd_pr__res_high_po w=0.35 l=49.8
xr3 tail_2 pre_tail vss sky130_fd_pr__res_high_po w=0.35 l=49.8
* input pair, 16 um2 a device: the comparator's offset near 4 mV sigma at tt, as the bare latch's
* bodies at vdd, whose body effect lifts pre_tail, so the pair stays saturated down to fp = fn = 0 at ff_hot
* about 29 fF at fp at tt, a fixed load beside the filter's 56 fF
xm28 pre_n fp pre_tail vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
xm29 pre_p fn pre_tail vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
* loads, about 100 kohm, so the outputs sit at 0.2 to 0.45 v with a gain of 3.2 to 5 over the corners for fp and fn from 0 to 0.3 v
xr4 pre_n load_n vss sky130_fd_pr__res_high_po w=0.35 l=49.8
xr5 load_n vss vss sky130_fd_pr__res_high_po w=0.35 l=49.8
xr6 pre_p load_p vss sky130_fd_pr__res_high_po w=0.35 l=49.8
xr7 load_p vss vss sky130_fd_pr__res_high_po w=0.35 l=49.8
* about 60 ff, so the latch's kick on the outputs is small, and they settle in about 7 ns
xc1 pre_n vss sky130_fd_pr__cap_mim_m3_1 w=5.4 l=5.4
xc2 pre_p vss sky130_fd_pr__cap_mim_m3_1 w=5.4 l=5.4

* tail switch, on while clk is high
xm7 tail clock_b vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58

* latch input pair
* small, since the pre-amplifier gain divides its offset and its gate load is the kick source
xm8 drain_p pre_p tail vdd sky130_fd_pr__pfet_01v8 w=2 l=0.3 ad=0.58 as=0.58 pd=4.58 ps=4.58
xm9 drain_n pre_n tail vdd sky130_fd_pr__pfet_01v8 w=2 l=0.3 ad=0.58 as=0.58 pd=4.58 ps=4.58

* cross-coupled pair
* small, because the input pair's gain ahead of it divides its offset
xm10 less greater drain_p vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xm11 greater less drain_n vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xm12 less greater vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xm13 greater less vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* reset switches, every inner node to vss while clk is low
xm14 drain_p clock_b vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xm15 drain_n clock_b vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xm16 less clock_b vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xm17 greater clock_b vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58

* sr latch
* state = not(less or state_b), state_b = not(greater or state), so it holds while both are low
xm18 state less vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xm19 state state_b vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xm20 state_top less vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xm21 state state_b state_top vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xm22 state_b greater vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xm23 state_b state vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xm24 state_b_top greater vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xm25 state_b state state_b_top vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* output driver
* one kit inverter of load
xm26 data state_b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xm27 data state_b vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* estimated wire load
c1 clock_1 vss 1f
c2 clock_2 vss 1f
c3 clock_b vss 3f
c4 tail vss 2f
c5 drain_p vss 2f
c6 drain_n vss 2f
c11 pre_tail vss 2f
c12 pre_p vss 2f
c13 pre_n vss 2f
c7 less vss 2f
c8 greater vss 2f
c9 state vss 2f
c10 state_b vss 2f
.ends comparator
