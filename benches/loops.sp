loop gain of both preamp cmfb loops and of the replica-bias loop, the circuit that fumir.loops runs

* the preamp netlist is rebuilt from its leaf cells here, because each loop is broken between
* cmfb_amp and the stage loads by a tian probe, which a subcircuit instance can't take

* schematic deck: the leaf cells of the drawn preamp come from ip/, not from its extraction
.include $ROOT/ip/pre_stage.spice
.include $ROOT/ip/output_stage.spice
.include $ROOT/ip/cmfb_amp.spice
.include $ROOT/ip/cm_ref.spice

vdd vdd 0 {vdd}

* bias lines from the bias block, its reference current from a quiet bench supply, as in the receiver bench
vref vref 0 dc {vdd}
iref vref ibias 10u
xbias ibias nb nb_trim nb_d2s_ring nb_d2s_copy vdd 0 bias

* electrode network, quiet
rsp 0 ep 100
rsn 0 en 100
cep ep inp 10p
cen en inn 10p
cpp inp 0 1p
cpn inn 0 1p

* preamp with both loops broken
xr1 inp vcm 0 sky130_fd_pr__res_high_po w=0.35 l=22
xr2 inn vcm 0 sky130_fd_pr__res_high_po w=0.35 l=22
xstage1 inp inn mid_p mid_n cm1 load1 nb vdd 0 pre_stage
xcmfb1 cm1 vcm amp1 nb vdd 0 cmfb_amp
xr5 mid_p mid_n 0 sky130_fd_pr__res_high_po w=0.35 l=16
xc1 mid_p in2_p sky130_fd_pr__cap_mim_m3_1 w=26 l=26
xc2 mid_n in2_n sky130_fd_pr__cap_mim_m3_1 w=26 l=26
xr3 in2_p vcm 0 sky130_fd_pr__res_high_po w=0.35 l=55
xr4 in2_n vcm 0 sky130_fd_pr__res_high_po w=0.35 l=55
xstage2 in2_p in2_n outp outn cm2 load2 nb vdd 0 output_stage
xcmfb2 cm2 vcm amp2 nb vdd 0 cmfb_amp
xref vcm nb vdd 0 cm_ref

* estimated wire load: each net's whole capacitance in the extracted layout, taken to ground
c1 mid_p 0 167f
c2 mid_n 0 168f
c3 in2_p 0 107f
c4 in2_n 0 108f
c5 vcm 0 150f
c6 load1 0 32f
c7 load2 0 29f
c8 outp 0 79f
c9 outn 0 80f
c10 cm1 0 67f
c11 cm2 0 91f
c12 xstage1.tail 0 50f
c13 xstage2.tail 0 47f
c14 xcmfb1.mirror 0 16f
c15 xcmfb1.source_sense 0 15f
c16 xcmfb1.source_ref 0 12f
c17 xcmfb2.mirror 0 13f
c18 xcmfb2.source_sense 0 15f
c19 xcmfb2.source_ref 0 18f
c20 xref.mirror 0 16f
c21 xref.drop 0 86f

* tian probes
vprobe1 load1 amp1 dc 0 ac 0
iprobe1 0 amp1 dc 0 ac 0
vprobe2 load2 amp2 dc 0 ac 0
iprobe2 0 amp2 dc 0 ac 0

* core with the replica loop broken at the gate of the replica load
* fumir.loops writes core_loops, the netlist's core with vbp brought out and that gate on a port of its own
xcore outp outn vdd nb_trim trim4 trim3 trim2 trim1 trim0 nb_d2s_ring nb_d2s_copy fb ring_clk ref copy_aux
+ vdd 0 vbp replica_gate core_loops
vprobe3 replica_gate vbp dc 0 ac 0
iprobe3 0 vbp dc 0 ac 0

* ring bias at a static trim code, the pins following vdd by a gain of 0 or 1
etrim4 trim4 0 vdd 0 0
etrim3 trim3 0 vdd 0 0
etrim2 trim2 0 vdd 0 0
etrim1 trim1 0 vdd 0 0
etrim0 trim0 0 vdd 0 0
.end
