copy path offset against its 60 mhz amplitude, limiter to d2s

vdd vdd 0 {vdd}

* bias at trim code 16
ibias vdd ibias 10u
xbias ibias nb_preamp nb_trim nb_d2s_ring nb_d2s_copy vdd 0 bias

* preamplifier output, 100 mv peak differential at 60 mhz through its output resistance
vsp sp 0 dc {vdd / 2} sin({vdd / 2} 50m 60meg)
vsn sn 0 dc {vdd / 2} sin({vdd / 2} -50m 60meg)
rsp sp pre_p 2k
rsn sn pre_n 2k

* injection held off in the operating point and the dc sweep, as during the trim
vinj_en inj_en_drive 0 pwl(0 0 5n 0 5.5n {vdd})
rinj_en inj_en_drive inj_en 1k

* the core: limiter, ring with its injection pair, copy path and both d2s
xcore pre_p pre_n inj_en nb_trim vdd 0 0 0 0 nb_d2s_ring nb_d2s_copy fb ring_clk ref copy_aux vdd 0 core
xload ref 0 0 vdd vdd ref_load sky130_fd_sc_hd__inv_1

* offset source, 0 a except in the dc sweep, which finds the differential input at which ref switches; it
* pulls copyp through the d2s coupling's bias resistor, and copyn stays on the midpoint
itest 0 xcore.copyp dc 0

* receiver's wire estimates outside the core
cw1 ref 0 10f
cw2 copy_aux 0 5f

* measurement nodes
* the fundamental by quadrature products averaged over whole periods, ref against mid-supply, ref duty
bin in_phase 0 v = (v(xcore.copyp) - v(xcore.copyn)) * cos(2 * pi * 60e6 * time)
bquadrature quadrature 0 v = (v(xcore.copyp) - v(xcore.copyn)) * sin(2 * pi * 60e6 * time)
bswitch switch 0 v = v(ref) - 0.5 * v(vdd)
bduty duty 0 v = v(ref) / v(vdd)
bdifference difference 0 v = v(xcore.copyp) - v(xcore.copyn)

* every point of the dc sweep through the whole core takes gmin stepping, which klu runs in half the time
.options klu

.control
dc itest -1.2u 1.2u 10n
meas dc trip find v(difference) when v(switch)=0 cross=1
let offset_mv = -1e3 * trip

* twelve periods, the amplitude settles within a few periods and the offset is read in the dc sweep
tran 0.05n 400n 0 0.1n
meas tran in_phase_mean avg v(in_phase) from=200n to=400n
meas tran quadrature_mean avg v(quadrature) from=200n to=400n
meas tran duty_mean avg v(duty) from=200n to=400n
meas tran mean_difference avg v(difference) from=200n to=400n
let copy_amplitude_mv = 2e3 * sqrt(in_phase_mean * in_phase_mean + quadrature_mean * quadrature_mean)
let offset_ratio = dc1.offset_mv / copy_amplitude_mv
let mean_difference_mv = 1e3 * mean_difference
let ref_duty_pct = 100 * duty_mean
echo "offset_mv = $&dc1.offset_mv"
echo "copy_amplitude_mv = $&copy_amplitude_mv"
echo "offset_ratio = $&offset_ratio"
echo "mean_difference_mv = $&mean_difference_mv"
echo "ref_duty_pct = $&ref_duty_pct"
.endc
.end
