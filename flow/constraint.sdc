create_clock -name clk -period 31.25 [get_ports clk]
set_clock_uncertainty 0.25 [get_clocks clk]

set data_inputs [get_ports {tx_en trim_we trim_wdata[*]}]
set outputs [all_outputs]

set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [all_inputs -no_clocks]
set_load 0.05 $outputs

# a register on clk drives the inputs, with a third of the period for its logic and route
set_input_delay -clock clk -max 10.0 $data_inputs
set_input_delay -clock clk -min 0.5 $data_inputs

# the analog macro takes the outputs as levels, not on clk, so a third of the period covers its route
set_output_delay -clock clk -max 10.0 $outputs
set_output_delay -clock clk -min 0.0 $outputs

# rst_n is asserted at once and released through the two-flop synchroniser, so only its route is bounded
set_max_delay 10.0 -ignore_clock_latency -from [get_ports rst_n]
set_false_path -hold -from [get_ports rst_n]

set_timing_derate -early -cell_delay 0.95
set_timing_derate -late -cell_delay 1.05
set_timing_derate -early -net_delay 0.95
set_timing_derate -late -net_delay 1.05
