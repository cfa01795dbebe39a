# CHIBIQ control logic constraints

current_design chibiq_ctrl

set period_ns 100.0
set input_ns 20.0
set output_ns 20.0
set load_pf 0.1

create_clock -name clk -period $period_ns [get_ports CLK]
set_clock_uncertainty -setup 0.25 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]
set_clock_transition 1.0 [get_clocks clk]

# inputs from the system's CLK domain
set data_inputs [get_ports {TRIM_LOAD TRIM_IN[*]}]
set_input_delay -max $input_ns -clock clk $data_inputs
set_input_delay -min 0.0 -clock clk $data_inputs
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [concat $data_inputs [get_ports RST_N]]

# RST_N feeds only the reset synchroniser
# Its assertion is asynchronous and its release is resampled by two flip-flops,
# so the port has no arrival time against CLK.
set_false_path -from [get_ports RST_N]

# outputs into the filter's CLR and TRIM switches
set_output_delay -max $output_ns -clock clk [all_outputs]
set_output_delay -min 0.0 -clock clk [all_outputs]
set_load $load_pf [all_outputs]
