trim dac output current over the 32 codes, biased from the bias block as in the receiver, the circuit that fumir.trim_dac runs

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

* core with the limiter's inputs held and the ring at its operating point
* fumir.trim_dac writes core_trim, the netlist's core with vbn brought out and the drain of the vbn diode on a
* port of its own, so that iss is read where the trim dac delivers it
vpre pre 0 dc 0
xcore pre pre vdd nb_trim trim4 trim3 trim2 trim1 trim0 nb_d2s_ring nb_d2s_copy fb ring_clk ref copy_aux
+ vdd 0 vbn diode_drain core_trim
vsense vbn diode_drain dc 0
.end
