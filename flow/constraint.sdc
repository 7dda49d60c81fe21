# ---------------------------------------------------------------------------
# constraint.sdc    timing constraints of the controller
# ---------------------------------------------------------------------------

current_design wetherm_ctrl

# clock
create_clock -name clk -period 1000 [get_ports clk]
set_clock_uncertainty -setup 0.2 [get_clocks clk]
set_clock_uncertainty -hold  0.05 [get_clocks clk]

# inputs
# bs changes no sooner than the ph1 to ph1c delay plus the comparator's delay
# after ph1 rises, which is at least 2 ns at the fast corner, and is latched
# by 45 ns. rst_n is released away from the clock edge and is timed like the
# other inputs, so its recovery and removal are checked.
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 [get_ports {start rst_n bs swap_en}]
set_input_delay -clock clk -max 50 [get_ports {start rst_n bs swap_en}]
set_input_delay -clock clk -min 2  [get_ports {start rst_n bs swap_en}]

# outputs
# The DEM state and int_rst must settle before ph2 rises 510 ns into the cycle.
# swap sets the alpha bank's ph1 levels, so it must settle before ph1s rises
# 50 ns after ph1.
set_load 0.02 [all_outputs]
set_output_delay -clock clk -max 490 [all_outputs]
set_output_delay -clock clk -max 950 [get_ports swap]
set_output_delay -clock clk -min 0   [all_outputs]

# derate
set_timing_derate -early 0.95
set_timing_derate -late  1.05
