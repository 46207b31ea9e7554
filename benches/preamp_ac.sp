preamp gain and noise behind the electrode network

vdd vdd 0 {vdd}

* reference current and static pins from a quiet bench supply, as in the receiver bench
vref vref 0 dc {vdd}
iref vref ibias 10u
rtrim4 vref trim4 1k
rtrim3 0 trim3 1k
rtrim2 0 trim2 1k
rtrim1 0 trim1 1k
rtrim0 0 trim0 1k
rinj_en vref inj_en 1k

xbias ibias nb nb_trim nb_d2s_ring nb_d2s_copy vdd 0 bias

* electrode network
vsp sp 0 dc 0 ac 0.5
vsn sn 0 dc 0 ac -0.5
rsp sp ep 100
rsn sn en 100
cep ep inp 10p
cen en inn 10p
cpp inp 0 1p
cpn inn 0 1p

.include $ROOT/ip/preamp.spice
* the preamplifier's own supply current is read through vpreamp
vpreamp vdd vdd_preamp dc 0
xdut inp inn outp outn nb vdd_preamp 0 preamp

* core at trim code 16, with the receiver's wire estimates on its inputs
xcore outp outn inj_en nb_trim trim4 trim3 trim2 trim1 trim0 nb_d2s_ring nb_d2s_copy fb ring_clk ref copy_aux
+ vdd 0 core
cw1 outp 0 10f
cw2 outn 0 10f

* klu breaks .noise
.options sparse

.control
op
let supply_ua = i(vpreamp)*1e6
compose tails values v(xdut.xstage1.tail) v(xdut.xstage2.tail) v(xdut.xcmfb1.source_sense) v(xdut.xcmfb1.source_ref) v(xdut.xcmfb2.source_sense) v(xdut.xcmfb2.source_ref)
compose loads values v(vdd)-v(xdut.mid_p) v(vdd)-v(xdut.mid_n) v(vdd)-v(outp) v(vdd)-v(outn)
let tail_headroom_v = vecmin(tails)
let load_headroom_v = vecmin(loads)
let vcm_v = v(xdut.vcm)
let cm_error_mv = 1e3*max(abs(v(xdut.cm1)-v(xdut.vcm)), abs(v(xdut.cm2)-v(xdut.vcm)))
echo "tail_headroom_v = $&tail_headroom_v"
echo "load_headroom_v = $&load_headroom_v"
echo "vcm_v = $&vcm_v"
echo "cm_error_mv = $&cm_error_mv"
echo "supply_ua = $&supply_ua"

* noise referred to the pins, through the pin-to-output gain on the same 1 mhz grid
ac lin 100 1e6 100e6
let pin_gain = abs((v(outp)-v(outn))/(v(inp)-v(inn)))
set plot_gain = $curplot
noise v(outp,outn) vsp lin 100 1e6 100e6
setplot noise1
let input_density = onoise_spectrum/{$plot_gain}.pin_gain
let noise_at_50 = frequency[49]
let input_noise_50_nv = 1e9*input_density[49]
let input_power = integ(input_density^2)
let input_noise_uv = 1e6*sqrt(input_power[length(input_power)-1])
let output_power = integ(onoise_spectrum^2)
let output_noise_mv = 1e3*sqrt(output_power[length(output_power)-1])
echo "noise_at_50_mhz = $&noise_at_50"
echo "input_noise_50_nv = $&input_noise_50_nv"
echo "input_noise_uv = $&input_noise_uv"
echo "output_noise_mv = $&output_noise_mv"

save inp inn outp outn xdut.mid_p xdut.mid_n
ac dec 20 1e5 1e9
let gain = db((v(outp)-v(outn))/(v(inp)-v(inn)))
let gain_first = db((v(xdut.mid_p)-v(xdut.mid_n))/(v(inp)-v(inn)))
let pin = db(v(inp)-v(inn))
meas ac gain_db find gain at=60e6
meas ac gain_40_db find gain at=40e6
meas ac gain_first_db find gain_first at=60e6
meas ac input_loss_60_db find pin at=60e6
meas ac input_loss_40_db find pin at=40e6

* gain curve for the datasheet, in the run folder
wrdata preamp_gain.txt gain

.endc
.end
