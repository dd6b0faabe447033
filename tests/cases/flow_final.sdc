current_design hs_trim
create_clock -name tclk -period 4.0000 [get_ports {TCLK}]
set_propagated_clock [get_clocks {tclk}]
set_timing_derate -early 0.9500
set_timing_derate -late 1.0500
