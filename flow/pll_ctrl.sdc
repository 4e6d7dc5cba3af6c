# Constraints of pll_ctrl.
# clk is ref / 4 and reaches 128.1 MHz at the top of the reference range; cnt_clk is fb / 4 and
# reaches 172 MHz during the trim, constrained here at 200 MHz.
current_design pll_ctrl

set clk_period 7.806
set cnt_period 5.000
set io_fraction 0.2

create_clock -name clk -period $clk_period [get_ports clk]
create_clock -name cnt_clk -period $cnt_period [get_ports cnt_clk]
if {[info exists ::clock_tree_built] && $::clock_tree_built} {
  set_propagated_clock [all_clocks]
}

# 5 % derate on every delay, early and late
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# the register port and the analog controls are timed against clk
set clk_inputs [get_ports {reg_addr[*] reg_wdata[*] reg_we en late low high}]
set_input_delay [expr {$clk_period * $io_fraction}] -clock clk $clk_inputs
set_output_delay [expr {$clk_period * $io_fraction}] -clock clk [all_outputs]
set_load 0.010 [all_outputs]
set_driving_cell -lib_cell sg13g2_buf_1 -pin X $clk_inputs

# rst_n asserts asynchronously and is released through a two-flop synchroniser in each domain
set_false_path -from [get_ports rst_n]

# clk and cnt_clk are asynchronous; the count crosses by a handshake with two-flop synchronisers,
# so each crossing is held to one cnt_clk period of data path and has no hold relation
set_max_delay -from [get_clocks clk] -to [get_clocks cnt_clk] -ignore_clock_latency $cnt_period
set_max_delay -from [get_clocks cnt_clk] -to [get_clocks clk] -ignore_clock_latency $cnt_period
set_false_path -hold -from [get_clocks clk] -to [get_clocks cnt_clk]
set_false_path -hold -from [get_clocks cnt_clk] -to [get_clocks clk]
