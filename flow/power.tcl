# Power of the routed pll_ctrl at the typical corner (1.2 V, 25 C), from its extracted wiring and
# the activity that tb/power_tb.sv recorded in lock: clk and cnt_clk at 125 MHz, static inputs.
# Environment: FLOW_RESULTS (the flow's results folder), POWER_VCD, TYP_LIB.
foreach name {FLOW_RESULTS POWER_VCD TYP_LIB} {
  if {![info exists ::env($name)] || ![file exists $::env($name)]} {
    puts "power: $name is not set or missing"
    exit 1
  }
}
read_liberty $::env(TYP_LIB)
read_verilog [file join $::env(FLOW_RESULTS) 6_final.v]
link_design pll_ctrl
read_spef [file join $::env(FLOW_RESULTS) 6_final.spef]
create_clock -name clk -period 8.0 [get_ports clk]
create_clock -name cnt_clk -period 8.0 [get_ports cnt_clk]
set_propagated_clock [all_clocks]
read_vcd -scope power_tb/dut $::env(POWER_VCD)
report_activity_annotation
report_power -digits 6
