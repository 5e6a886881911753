current_design simtrode_ctrl

set clk_period 1000.0

create_clock -name clk -period $clk_period [get_ports clk]
set_clock_uncertainty -setup 1.0 [get_clocks clk]
set_clock_uncertainty -hold 0.1 [get_clocks clk]

# Budgets, in ns of the 1000 ns clock. The controller's requests and rst_n leave its
# registers within 400 ns. comp_out is read two clocks after comp_clk rises and is timed
# as if it were read at the next edge, with 300 ns for the kit buffer, the level shifter
# (50 ns at most), the comparator and its down-shifter. Every output drives a kit buffer and
# then a level shifter, a switch or a DAC cell, which must settle inside the clock that
# follows the output's edge, so the outputs leave half the period outside.
set controller_inputs [get_ports {rst_n code[*] cath_req anod_req short_req trim_start any_code}]

set_driving_cell -lib_cell sg13g2_buf_2 -pin X [all_inputs]
set_load 0.01 [all_outputs]

set_input_delay -clock clk -max 400.0 $controller_inputs
set_input_delay -clock clk -min 0.0 $controller_inputs
set_input_delay -clock clk -max 300.0 [get_ports comp_out]
set_input_delay -clock clk -min 0.0 [get_ports comp_out]

set_output_delay -clock clk -max 500.0 [all_outputs]
set_output_delay -clock clk -min 0.0 [all_outputs]
