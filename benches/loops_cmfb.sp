cmfb loop gain of both preamp stages

* the preamp netlist is rebuilt from its leaf cells here, because each loop is broken between
* cmfb_amp and the stage loads by a tian probe, which a subcircuit instance can't take

vdd vdd 0 {vdd}

* nb reference
ibias vdd nb 10u
xnb nb nb 0 0 sky130_fd_pr__nfet_01v8 w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58

* electrode network, quiet
rsp 0 ep 100
rsn 0 en 100
cep ep inp 10p
cen en inn 10p
cpp inp 0 1p
cpn inn 0 1p

* preamp with both loops broken
xr1 inp vcm 0 sky130_fd_pr__res_high_po w=0.35 l=55
xr2 inn vcm 0 sky130_fd_pr__res_high_po w=0.35 l=55
xstage1 inp inn mid_p mid_n cm1 load1 nb vdd 0 pre_stage
xcmfb1 cm1 vcm amp1 nb vdd 0 cmfb_amp
xc1 mid_p in2_p sky130_fd_pr__cap_mim_m3_1 w=22 l=22
xc2 mid_n in2_n sky130_fd_pr__cap_mim_m3_1 w=22 l=22
xr3 in2_p vcm 0 sky130_fd_pr__res_high_po w=0.35 l=55
xr4 in2_n vcm 0 sky130_fd_pr__res_high_po w=0.35 l=55
xstage2 in2_p in2_n outp outn cm2 load2 nb vdd 0 pre_stage
xcmfb2 cm2 vcm amp2 nb vdd 0 cmfb_amp
xref vcm nb vdd 0 cm_ref
c1 mid_p 0 20f
c2 mid_n 0 20f
c3 in2_p 0 5f
c4 in2_n 0 5f
c5 vcm 0 10f
c6 load1 0 5f
c7 load2 0 5f

* tian probes
vprobe1 load1 amp1 dc 0 ac 0
iprobe1 0 amp1 dc 0 ac 0
vprobe2 load2 amp2 dc 0 ac 0
iprobe2 0 amp2 dc 0 ac 0

* limiter input, estimated until the limiter lands
cl1 outp 0 100f
cl2 outn 0 100f

.control
save amp1 load1 amp2 load2 vprobe1#branch vprobe2#branch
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
.endc
.end
