trim dac output current over the 32 codes, biased from the bias block as in the receiver

vdd vdd 0 {vdd}

* reference current from a quiet bench supply, as in the receiver bench
vref vref 0 dc {vdd}
iref vref ibias 10u
xbias ibias nb_preamp nb_trim nb_d2s_ring nb_d2s_copy vdd 0 bias

* static trim pins, each following vdd by a gain of 0 or 1
etrim4 trim4 0 vdd 0 0
etrim3 trim3 0 vdd 0 0
etrim2 trim2 0 vdd 0 0
etrim1 trim1 0 vdd 0 0
etrim0 trim0 0 vdd 0 0
xtrim nb_trim trim4 trim3 trim2 trim1 trim0 vbn vbi vdd 0 trim_dac

* iss read from a copy of the vbn diode at the diode's own gate and drain voltage
evbn sense 0 vbn 0 1
vsense sense sense_drain dc 0
xsense sense_drain vbn 0 0 sky130_fd_pr__nfet_01v8 w=16 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58

.control
save vbn vsense#branch
let iss = vector(32)
let code = 0
while code < 32
  let bit4 = floor(code/16)
  let bit3 = floor(code/8) - 2*floor(code/16)
  let bit2 = floor(code/4) - 2*floor(code/8)
  let bit1 = floor(code/2) - 2*floor(code/4)
  let bit0 = code - 2*floor(code/2)
  alter @etrim4[gain] = $&bit4
  alter @etrim3[gain] = $&bit3
  alter @etrim2[gain] = $&bit2
  alter @etrim1[gain] = $&bit1
  alter @etrim0[gain] = $&bit0
  op
  let iss[code] = i(vsense)
  let code = code + 1
end

* steps and dnl against the end-point lsb
let lsb = (iss[31] - iss[0])/31
let steps = vector(31)
let index = 0
while index < 31
  let steps[index] = iss[index + 1] - iss[index]
  let index = index + 1
end
let dnl = steps/lsb - 1
let dnl_worst_lsb = max(abs(vecmax(dnl)), abs(vecmin(dnl)))
let step_max_pct = 100*vecmax(steps)/iss[16]
let step_min_pct = 100*vecmin(steps)/iss[16]
let iss_code_0_ua = 1e6*iss[0]
let iss_code_16_ua = 1e6*iss[16]
let iss_code_31_ua = 1e6*iss[31]
* currents by code for the record, in the run folder
print iss > trim_dac_codes.txt
echo "iss_code_0_ua = $&iss_code_0_ua"
echo "iss_code_16_ua = $&iss_code_16_ua"
echo "iss_code_31_ua = $&iss_code_31_ua"
echo "dnl_worst_lsb = $&dnl_worst_lsb"
echo "step_max_pct = $&step_max_pct"
echo "step_min_pct = $&step_min_pct"
.endc
.end
