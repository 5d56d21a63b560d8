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
set inputs [get_ports {cmp_below fuse[*]}]
set_input_delay -clock clk -max [expr {0.2 * $clk_period}] $inputs
set_input_delay -clock clk -min 0.0 $inputs

# Outputs to the tester, the bias DAC and the comparator, a fifth of the period
set_output_delay -clock clk -max [expr {0.2 * $clk_period}] [all_outputs]
set_output_delay -clock clk -min 0.0 [all_outputs]

# Asynchronous clears from the tester: RST_N low, TEST_MODE low and PD high
# Each clears the release synchroniser at once and is released through it on a rising edge,
# and the tester changes them at no set time, so their recovery at the synchroniser is bounded
# at a tenth of the period and their removal is not checked.
# The zero input delay only keeps check_setup clean and times their paths through TEST_EN and
# the DAC's multiplexer against the output delay alone.
set clears [get_ports {rst_n test_mode pd}]
set_input_delay -clock clk 0.0 $clears
set_max_delay -ignore_clock_latency -from $clears -to [all_registers -async_pins] [expr {0.1 * $clk_period}]
set_false_path -hold -from $clears
