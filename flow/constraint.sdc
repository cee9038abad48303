current_design shatemp_ctrl

set clk_period 1000.0
set cco_period 300.0
set io_delay [expr {0.2 * $clk_period}]

# CLOCKS
# Each CCO clocks its own Gray counters on both edges; only Gray codes cross into clk.
create_clock -name clk -period $clk_period [get_ports clk]
create_clock -name cco_p -period $cco_period [get_ports cco_p]
create_clock -name cco_c -period $cco_period [get_ports cco_c]
set_clock_groups -asynchronous -group clk -group cco_p -group cco_c

# INPUTS
set_driving_cell -lib_cell sg13g2_buf_1 -pin X [all_inputs]
set_input_delay $io_delay -clock clk [get_ports {short_window lambda[*]}]
set_input_delay 0.0 -clock clk [get_ports rst_n]
set_false_path -from [get_ports rst_n]

# OUTPUTS
set_output_delay $io_delay -clock clk [all_outputs]
set_load 0.01 [all_outputs]
