# Trim controller constraints

current_design trim_ctrl

# Tester clock, 10 MHz
set clk_period 100
create_clock -name clk -period $clk_period [get_ports clk]

# On-chip variation
set_timing_derate -early -cell_delay 0.95
set_timing_derate -late -cell_delay 1.05
set_timing_derate -early -net_delay 0.95
set_timing_derate -late -net_delay 1.05

# Drivers and loads
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_load 0.01 [all_outputs]

# Tester and comparator inputs, a fifth of the period
set inputs [get_ports {test_mode cmp_below fuse[*]}]
set_input_delay -clock clk -max [expr {0.2 * $clk_period}] $inputs
set_input_delay -clock clk -min 0.0 $inputs

# Outputs to the tester, the bias DAC and the comparator, a fifth of the period
set_output_delay -clock clk -max [expr {0.2 * $clk_period}] [all_outputs]
set_output_delay -clock clk -min 0.0 [all_outputs]

# Asynchronous reset from the tester
# The tester releases it at no set time, so its recovery is bounded at a tenth of the period and its removal is not checked.
# The zero input delay only keeps check_setup clean, because the exceptions replace both checks.
set_input_delay -clock clk 0.0 [get_ports rst_n]
set_max_delay -ignore_clock_latency -from [get_ports rst_n] [expr {0.1 * $clk_period}]
set_false_path -hold -from [get_ports rst_n]
