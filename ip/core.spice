.subckt core pre_p pre_n inj_en nb_trim trim4 trim3 trim2 trim1 trim0 nb_d2s_ring nb_d2s_copy fb ring_clk ref
+ copy_aux vdd vss

* limiter and ring bias
xlimiter pre_p pre_n inj_p inj_n vbp vbn inj_en vdd vss limiter
xtrim nb_trim trim4 trim3 trim2 trim1 trim0 vbn vbi vdd vss trim_dac
xreplica vbn vbi vbp vdd vss replica_bias

* ring and copy path
xring inj_p inj_n tapp tapn vbp vbn vbi vdd vss ring
xcopy inj_p inj_n copyp copyn vbp vbn vbi vdd vss copy_path

* both d2s
xd2s_ring tapp tapn fb ring_clk nb_d2s_ring vdd vss d2s
xd2s_copy copyp copyn ref copy_aux nb_d2s_copy vdd vss d2s
.ends core
