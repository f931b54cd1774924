current_design bpsk_modulator

set period 73.75
create_clock -name clk -period $period [get_ports clk]
# the slicer's edges carry the coil's noise, which matters to setup only
set_clock_uncertainty -setup 0.5 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]

# tx_data is changed by the tag's controller after bit_clock falls
set_input_delay [expr {0.2 * $period}] -clock clk [get_ports tx_data]
set_output_delay [expr {0.2 * $period}] -clock clk [get_ports {mod bit_clock}]
set_driving_cell -lib_cell sky130_fd_sc_hd__inv_2 [all_inputs]
set_load 0.01 [all_outputs]

# tx_en is asynchronous: it clears every register and feeds the two-stage synchroniser,
# which retimes its release, so it keeps a bound of one period and no hold check
set_input_delay 0 -clock clk [get_ports tx_en]
set_max_delay $period -from [get_ports tx_en]
set_false_path -hold -from [get_ports tx_en]
