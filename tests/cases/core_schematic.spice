* core, as its schematic instances the trim dac
.subckt trim_dac nb trim4 trim3 trim2 trim1 trim0 vbn vbi vdd vss
xm23 vbn vbn vss vss sky130_fd_pr__nfet_01v8 w=16 l=1
.ends trim_dac
.subckt core pre_p pre_n inj_en nb_trim trim4 trim3 trim2 trim1 trim0 nb_d2s_ring nb_d2s_copy fb ring_clk ref copy_aux
+ vdd vss
xtrim nb_trim trim4 trim3 trim2 trim1 trim0 vbn vbi vdd vss trim_dac
c1 vbn vss 20f
.ends core
