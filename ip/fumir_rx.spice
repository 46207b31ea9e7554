.subckt fumir_rx vdd vss inp inn ibias trim4 trim3 trim2 trim1 trim0 inj_en clk data ring_clk

* bias and preamplifier
xbias ibias nb_preamp nb_trim nb_d2s_ring nb_d2s_copy vdd vss bias
xpreamp inp inn pre_p pre_n nb_preamp vdd vss preamp
xlimiter pre_p pre_n inj_p inj_n vbp vbn inj_en vdd vss limiter

* ring, its bias and the copy path
xtrim nb_trim trim4 trim3 trim2 trim1 trim0 vbn vbi vdd vss trim_dac
xreplica vbn vbi vbp vdd vss replica_bias
xring inj_p inj_n tapp tapn vbp vbn vbi vdd vss ring
xcopy inj_p inj_n copyp copyn vbp vbn vbi vdd vss copy_path

* detector
xd2s_ring tapp tapn fb ring_clk nb_d2s_ring vdd vss d2s
xd2s_copy copyp copyn ref copy_aux nb_d2s_copy vdd vss d2s
xedges ref fb up_rise dn_rise up_fall dn_fall vdd vss edge_pair
xfilter up_rise up_fall dn_rise dn_fall fp fn vdd vss det_filter
xcomparator fp fn clk data vdd vss comparator

* estimated wire load
cw1 pre_p vss 10f
cw2 pre_n vss 10f
cw3 inj_p vss 20f
cw4 inj_n vss 20f
cw5 tapp vss 10f
cw6 tapn vss 10f
cw7 copyp vss 10f
cw8 copyn vss 10f
cw9 ref vss 10f
cw10 fb vss 10f
cw11 up_rise vss 5f
cw12 dn_rise vss 5f
cw14 up_fall vss 5f
cw15 dn_fall vss 5f
cw13 copy_aux vss 5f
.ends fumir_rx
