current_design trim_search

# bit clock from the bench
create_clock -name clk -period 200 [get_ports clk]

# ring clock, timed at 71 MHz
create_clock -name ring_clk -period 14 [get_ports ring_clk]

set_clock_uncertainty -setup 0.25 [all_clocks]
set_clock_uncertainty -hold 0.05 [all_clocks]

# asynchronous clocks
# Every crossing passes a two-stage synchroniser or is the count held still under the acknowledge, so each
# keeps a bound of a third of a ring period. OpenSTA drops a max delay under set_clock_groups -asynchronous,
# so the clocks are made asynchronous by the bound and a hold false path instead.
set_max_delay 5 -ignore_clock_latency -from [get_clocks clk] -to [get_clocks ring_clk]
set_max_delay 5 -ignore_clock_latency -from [get_clocks ring_clk] -to [get_clocks clk]
set_false_path -hold -from [get_clocks clk] -to [get_clocks ring_clk]
set_false_path -hold -from [get_clocks ring_clk] -to [get_clocks clk]

# reset is asynchronous to both clocks and released through a synchroniser in each domain
set_input_delay 0 -clock clk [get_ports reset_n]
set_max_delay 5 -ignore_clock_latency -from [get_ports reset_n]
set_false_path -hold -from [get_ports reset_n]

# outputs are static levels on the trim dac and injection switches
set_output_delay 40 -clock clk [get_ports {trim[*] inj_en done pinned}]
set_load 0.02 [all_outputs]
set_driving_cell -lib_cell sky130_fd_sc_hd__inv_2 -pin Y [all_inputs]

set_timing_derate -early -cell_delay 0.95
set_timing_derate -late -cell_delay 1.05
set_timing_derate -early -net_delay 0.95
set_timing_derate -late -net_delay 1.05
