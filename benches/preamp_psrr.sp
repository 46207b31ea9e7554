preamp supply rejection to the differential output

vdd vdd 0 dc {vdd} ac 1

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

.include $ROOT/ip/preamp.spice
xdut inp inn outp outn nb vdd 0 preamp

* limiter input, estimated until the limiter lands
cl1 outp 0 100f
cl2 outn 0 100f

.control
save outp outn vdd
ac dec 20 1e6 1e9
let rejection = db(v(vdd)/(v(outp)-v(outn)))
let common = db((v(outp)+v(outn))/2/v(vdd))
meas ac psrr_db find rejection at=50e6
meas ac supply_to_cm_db find common at=50e6
.endc
.end
