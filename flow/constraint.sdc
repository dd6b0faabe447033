current_design hs_trim

set clk_period 4.0
set io_delay [expr {0.2 * $clk_period}]

create_clock -name tclk -period $clk_period [get_ports TCLK]

set_input_delay $io_delay -clock tclk [delete_from_list [all_inputs] [get_ports TCLK]]
set_output_delay $io_delay -clock tclk [all_outputs]
set_driving_cell -lib_cell sg13g2_buf_1 [delete_from_list [all_inputs] [get_ports TCLK]]
set_load 0.02 [all_outputs]

# ON-CHIP VARIATION
set_timing_derate -early 0.95
set_timing_derate -late 1.05
