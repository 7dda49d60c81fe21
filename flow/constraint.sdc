# ---------------------------------------------------------------------------
# constraint.sdc    timing constraints of the controller
# ---------------------------------------------------------------------------

current_design wetherm_ctrl

# clock
create_clock -name clk -period 1000 [get_ports clk]
set_clock_uncertainty -setup 0.2 [get_clocks clk]
set_clock_uncertainty -hold  0.05 [get_clocks clk]

# inputs
# bs is latched by the comparator 3 to 45 ns after ph1 rises, so its earliest
# change after the edge is taken as 2 ns.
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 [get_ports {start rst_n bs}]
set_input_delay -clock clk -max 50 [get_ports {start rst_n bs}]
set_input_delay -clock clk -min 2  [get_ports {start rst_n bs}]

# outputs
# The DEM state and int_rst must settle before ph2 rises 510 ns into the cycle.
set_load 0.02 [all_outputs]
set_output_delay -clock clk -max 490 [all_outputs]
set_output_delay -clock clk -min 0   [all_outputs]

# derate
set_timing_derate -early 0.95
set_timing_derate -late  1.05
