# ==============================================================================
# constraint.sdc  1 MHz test clock of lt_ctrl
# ==============================================================================

current_design lt_ctrl

create_clock -name clk -period 1000 [get_ports clk]
set_clock_uncertainty 0.5 [get_clocks clk]

# The tester and the analog core are slow next to the clock, so a fifth of the
# period is given to each side of every port.
set_input_delay  200 -clock clk [delete_from_list [all_inputs] [get_ports clk]]
set_output_delay 200 -clock clk [all_outputs]
set_load 0.02 [all_outputs]
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 [delete_from_list [all_inputs] [get_ports clk]]
