create_clock -name clk -period 500 [get_ports clk]
set_clock_uncertainty 0.1 [get_clocks clk]
set_input_transition 1.0 [all_inputs]

# the comparator's bit can change at the clock edge itself
set_input_delay -clock clk -max 50 [get_ports bitstream]
set_input_delay -clock clk -min 0 [get_ports bitstream]

# rst_n is asynchronous and enters through the reset synchroniser
set_input_delay -clock clk 0 [get_ports rst_n]
set_false_path -from [get_ports rst_n]

set_output_delay -clock clk -max 50 [get_ports {trim[*] cal done}]
set_output_delay -clock clk -min 0 [get_ports {trim[*] cal done}]
set_load 0.01 [all_outputs]
