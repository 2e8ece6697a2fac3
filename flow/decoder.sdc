current_design pulse_decoder

# CLOCK
create_clock -name clk -period 50.86 [get_ports clk]
set_clock_uncertainty 0.2 [get_clocks clk]

# PORTS
set_input_delay 5.0 -clock clk [get_ports {rst_n code[*]}]
set_output_delay 5.0 -clock clk [get_ports {up dn dir refresh out track take}]

# DERATE
set_timing_derate -early 0.95
set_timing_derate -late 1.05
