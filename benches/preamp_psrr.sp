preamp supply rejection to the differential output

vdd vdd 0 dc {vdd} ac 1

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

* electrode network, quiet
rsp 0 ep 100
rsn 0 en 100
cep ep inp 10p
cen en inn 10p
cpp inp 0 1p
cpn inn 0 1p

.include $ROOT/ip/preamp.spice
xdut inp inn outp outn nb vdd 0 preamp

* core at trim code 16, with the receiver's wire estimates on its inputs
xcore outp outn inj_en nb_trim trim4 trim3 trim2 trim1 trim0 nb_d2s_ring nb_d2s_copy fb ring_clk ref copy_aux
+ vdd 0 core
cw1 outp 0 10f
cw2 outn 0 10f

.control
save outp outn vdd
ac dec 20 1e6 1e9
let rejection = db(v(vdd)/(v(outp)-v(outn)))
let common = db((v(outp)+v(outn))/2/v(vdd))
meas ac psrr_db find rejection at=50e6
meas ac supply_to_cm_db find common at=50e6
.endc
.end
