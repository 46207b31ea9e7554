loop gain of both preamp cmfb loops and of the replica-bias loop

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

* limiter input
xlimiter outp outn inj_p inj_n vbp vbn vdd vdd 0 limiter

* ring bias at a static trim code, the pins following vdd by a gain of 0 or 1
etrim4 trim4 0 vdd 0 0
etrim3 trim3 0 vdd 0 0
etrim2 trim2 0 vdd 0 0
etrim1 trim1 0 vdd 0 0
etrim0 trim0 0 vdd 0 0
xtrim nb_trim trim4 trim3 trim2 trim1 trim0 vbn vbi vdd 0 trim_dac

* replica bias with its loop broken at the gate of the replica load
* rebuilt from the devices of replica_bias, because a subcircuit instance can't take the probe;
* tests/test_benches.py holds both rebuilt copies to their blocks
xr_m1 r_tail vbn 0 0 sky130_fd_pr__nfet_01v8 w=16 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
xr_m2 r_tail vbn 0 0 sky130_fd_pr__nfet_01v8 w=9 l=1 ad=2.61 as=2.61 pd=18.58 ps=18.58
xr_m3 r_replica vdd r_tail 0 sky130_fd_pr__nfet_01v8 w=24 l=0.3 ad=6.96 as=6.96 pd=48.58 ps=48.58
xr_m4 r_replica r_replica vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=0.7 ad=2.32 as=2.32 pd=16.58 ps=16.58
xr_m5 r_replica r_gate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=0.7 ad=2.32 as=2.32 pd=16.58 ps=16.58
xr_m11 r_reference vbi 0 0 sky130_fd_pr__nfet_01v8 w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
xr_r1 vdd r_reference 0 sky130_fd_pr__res_high_po w=0.35 l=38
xr_m6 r_amp_tail vbi 0 0 sky130_fd_pr__nfet_01v8 w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
xr_m7 r_mirror r_replica r_amp_tail 0 sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xr_m8 vbp r_reference r_amp_tail 0 sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xr_m9 r_mirror r_mirror vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xr_m10 vbp r_mirror vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xr_c1 vbp vdd sky130_fd_pr__cap_mim_m3_1 w=67 l=67
cr1 r_tail 0 3f
cr2 r_replica 0 5f
cr3 r_amp_tail 0 3f
cr4 r_mirror 0 3f
cr5 r_reference 0 5f

* every other load on vbp, free-running
.include $ROOT/ip/ring.spice
.include $ROOT/ip/copy_path.spice
xring inj_p inj_n tapp tapn vbp vbn vbi vdd 0 ring
xcopy inj_p inj_n copyp copyn vbp vbn vbi vdd 0 copy_path
vprobe3 r_gate vbp dc 0 ac 0
iprobe3 0 vbp dc 0 ac 0

.control
save amp1 load1 amp2 load2 vbp r_gate vprobe1#branch vprobe2#branch vprobe3#branch
op
alter vprobe1 acmag=1
ac dec 40 1e4 1e10
let tv1 = -v(amp1)/v(load1)
set plot_v1 = $curplot
alter vprobe1 acmag=0
alter iprobe1 acmag=1
ac dec 40 1e4 1e10
let ti1 = (1 + i(vprobe1))/(-i(vprobe1))
let tv = {$plot_v1}.tv1
let t1 = (tv*ti1 - 1)/(tv + ti1 + 2)
let t1_db = db(t1)
let t1_deg = cph(t1)*180/pi
meas ac ugf_cmfb1_hz when t1_db=0 fall=1
meas ac t1_deg_ugf find t1_deg at=ugf_cmfb1_hz
meas ac t1_dc_db find t1_db at=1e4
let pm_cmfb1_deg = 180 + t1_deg_ugf
let ugf_cmfb1_mhz = ugf_cmfb1_hz/1e6
echo "pm_cmfb1_deg = $&pm_cmfb1_deg"
echo "ugf_cmfb1_mhz = $&ugf_cmfb1_mhz"
echo "loop_dc_cmfb1_db = $&t1_dc_db"
alter iprobe1 acmag=0

alter vprobe2 acmag=1
ac dec 40 1e4 1e10
let tv2 = -v(amp2)/v(load2)
set plot_v2 = $curplot
alter vprobe2 acmag=0
alter iprobe2 acmag=1
ac dec 40 1e4 1e10
let ti2 = (1 + i(vprobe2))/(-i(vprobe2))
let tv = {$plot_v2}.tv2
let t2 = (tv*ti2 - 1)/(tv + ti2 + 2)
let t2_db = db(t2)
let t2_deg = cph(t2)*180/pi
meas ac ugf_cmfb2_hz when t2_db=0 fall=1
meas ac t2_deg_ugf find t2_deg at=ugf_cmfb2_hz
meas ac t2_dc_db find t2_db at=1e4
let pm_cmfb2_deg = 180 + t2_deg_ugf
let ugf_cmfb2_mhz = ugf_cmfb2_hz/1e6
echo "pm_cmfb2_deg = $&pm_cmfb2_deg"
echo "ugf_cmfb2_mhz = $&ugf_cmfb2_mhz"
echo "loop_dc_cmfb2_db = $&t2_dc_db"
alter iprobe2 acmag=0

* replica loop at codes 0 and 31, the smaller margin printed
* a meas that fails keeps the value before it, so the crossing is cleared first and checked
set replica_ok = 1
op
let vbp_code_0_v = v(vbp)
echo "vbp_code_0_v = $&vbp_code_0_v"
alter vprobe3 acmag=1
ac dec 40 1e4 1e10
let tv3 = -v(vbp)/v(r_gate)
set plot_v3 = $curplot
alter vprobe3 acmag=0
alter iprobe3 acmag=1
ac dec 40 1e4 1e10
let ti3 = (1 + i(vprobe3))/(-i(vprobe3))
let tv = {$plot_v3}.tv3
let t3 = (tv*ti3 - 1)/(tv + ti3 + 2)
let t3_db = db(t3)
let t3_deg = cph(t3)*180/pi
let ugf_replica_hz = 0
meas ac ugf_replica_hz when t3_db=0 fall=1
meas ac t3_deg_ugf find t3_deg at=ugf_replica_hz
meas ac t3_dc_db find t3_db at=1e4
let pm_replica_code_0_deg = 180 + t3_deg_ugf
let ugf_replica_code_0_mhz = ugf_replica_hz/1e6
if ugf_replica_hz > 0
  echo "pm_replica_code_0_deg = $&pm_replica_code_0_deg"
  set pm_code_0 = $&pm_replica_code_0_deg
  echo "ugf_replica_code_0_mhz = $&ugf_replica_code_0_mhz"
  echo "loop_dc_replica_code_0_db = $&t3_dc_db"
else
  echo "error: the replica loop gain at code 0 never falls through 0 dB"
  set replica_ok = 0
end
alter iprobe3 acmag=0

alter @etrim4[gain] = 1
alter @etrim3[gain] = 1
alter @etrim2[gain] = 1
alter @etrim1[gain] = 1
alter @etrim0[gain] = 1
op
let vbp_code_31_v = v(vbp)
echo "vbp_code_31_v = $&vbp_code_31_v"
alter vprobe3 acmag=1
ac dec 40 1e4 1e10
let tv3 = -v(vbp)/v(r_gate)
set plot_v3 = $curplot
alter vprobe3 acmag=0
alter iprobe3 acmag=1
ac dec 40 1e4 1e10
let ti3 = (1 + i(vprobe3))/(-i(vprobe3))
let tv = {$plot_v3}.tv3
let t3 = (tv*ti3 - 1)/(tv + ti3 + 2)
let t3_db = db(t3)
let t3_deg = cph(t3)*180/pi
let ugf_replica_hz = 0
meas ac ugf_replica_hz when t3_db=0 fall=1
meas ac t3_deg_ugf find t3_deg at=ugf_replica_hz
meas ac t3_dc_db find t3_db at=1e4
let pm_replica_code_31_deg = 180 + t3_deg_ugf
let ugf_replica_code_31_mhz = ugf_replica_hz/1e6
if ugf_replica_hz > 0
  echo "pm_replica_code_31_deg = $&pm_replica_code_31_deg"
  set pm_code_31 = $&pm_replica_code_31_deg
  echo "ugf_replica_code_31_mhz = $&ugf_replica_code_31_mhz"
  echo "loop_dc_replica_code_31_db = $&t3_dc_db"
else
  echo "error: the replica loop gain at code 31 never falls through 0 dB"
  set replica_ok = 0
end
alter iprobe3 acmag=0
if $replica_ok > 0
  let pm_replica_deg = $pm_code_0
  if $pm_code_31 < $pm_code_0
    let pm_replica_deg = $pm_code_31
  end
  echo "pm_replica_deg = $&pm_replica_deg"
end
.endc
.end
