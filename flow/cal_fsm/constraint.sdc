current_design cal_fsm

source /opt/signoff/sdc.tcl

set period 10.0
set setup_uncertainty 0.2

# clock
create_clock -name clk -period $period [get_ports clk]
set_clock_uncertainty -setup $setup_uncertainty [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]

# derate
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# drive and load
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [all_inputs]
set_load 0.01 [all_outputs]

# budgets from the mean clock arrival
set outside [at_mean_arrival clk]

# pads
set_input_delay {*}$outside -max 2.0 [get_ports {rst_n en}]
set_input_delay {*}$outside -min 0.5 [get_ports {rst_n en}]

# The comparator resolves 4.2 ns after cmp_clk rises, and cmp must reach the registers by the next
# edge. The loop is split at the pins: cmp_clk rises within strobe_ns of the clock at the registers,
# and cmp arrives resolve_ns later. The uncertainty is taken once, at the capture of cmp, so the
# strobe's own check is widened by it.
set strobe_ns 2.5
set resolve_ns 4.2
set_input_delay {*}$outside -max [expr {$strobe_ns + $resolve_ns}] [get_ports cmp]
set_input_delay {*}$outside -min 0.5 [get_ports cmp]

# switches and strobe
set_output_delay {*}$outside -max 2.0 [all_outputs]
set_output_delay {*}$outside -min 0.0 [all_outputs]
set_output_delay {*}$outside -max -rise [expr {$period - $strobe_ns - $setup_uncertainty}] [get_ports cmp_clk]

# cmp_clk is strobe_window & ~strobe_arm, and strobe_arm falls only while strobe_window is low,
# so a rise of cmp_clk launched by the falling edge never happens.
set_false_path -fall_from [get_clocks clk] -rise_to [get_ports cmp_clk]
