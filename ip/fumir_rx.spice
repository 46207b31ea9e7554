.subckt fumir_rx vdd vss inp inn ibias trim4 trim3 trim2 trim1 trim0 inj_en clk data ring_clk

* bias and preamplifier
xbias ibias nb_preamp nb_trim nb_d2s_ring nb_d2s_copy vdd vss bias
xpreamp inp inn pre_p pre_n nb_preamp vdd vss preamp

* frequency-to-phase core: limiter, ring and its bias, copy path and both d2s
xcore pre_p pre_n inj_en nb_trim trim4 trim3 trim2 trim1 trim0 nb_d2s_ring nb_d2s_copy fb ring_clk ref copy_aux
+ vdd vss core

* detector
xedges ref fb up_rise dn_rise up_fall dn_fall vdd vss edge_pair
xfilter up_rise up_fall dn_rise dn_fall fp fn vdd vss det_filter
xcomparator fp fn clk data vdd vss comparator

* estimated wire load
cw1 pre_p vss 10f
cw2 pre_n vss 10f
cw3 ref vss 10f
cw4 fb vss 10f
cw5 up_rise vss 5f
cw6 dn_rise vss 5f
cw7 up_fall vss 5f
cw8 dn_fall vss 5f
cw9 copy_aux vss 5f
.ends fumir_rx
