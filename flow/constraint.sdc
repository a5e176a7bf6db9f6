# ==============================================================================
# constraint.sdc         pll_ctrl timing constraints
# ==============================================================================

# ------------------------------------------------------------------------------
# Clocks
# ------------------------------------------------------------------------------
set clk_period 8.0

create_clock -name clk_ref -period $clk_period [get_ports clk_ref]
create_clock -name fb      -period $clk_period [get_ports fb]

set_clock_uncertainty -setup 0.20 [all_clocks]
set_clock_uncertainty -hold  0.05 [all_clocks]

# fb clocks only the Gray counter and its reset synchroniser. The count is
# sampled on the falling clk_ref edge and passes a two-flop synchroniser. Its
# bits must still arrive within one fb period of each other, so the paths
# from fb to clk_ref are bounded to one period with the clock latencies left
# out, and their hold is not timed.
set_max_delay $clk_period -from [get_clocks fb] -to [get_clocks clk_ref] -ignore_clock_latency
set_false_path -hold -from [get_clocks fb] -to [get_clocks clk_ref]

# The fb domain takes only its reset from outside, through its own reset
# synchroniser, so no path into it is timed.
set_false_path -from [get_clocks clk_ref] -to [get_clocks fb]

# ------------------------------------------------------------------------------
# Asynchronous inputs
# ------------------------------------------------------------------------------
# slip is the pfd's latched long-pulse flag, with no clock. It enters through
# a two-flop synchroniser, so no path from it is timed.
set_false_path -from [get_ports slip]

# vlow and vhigh are the window comparator outputs of vmon, with no clock.
# They enter through a two-flop synchroniser, so no path from them is timed.
set_false_path -from [get_ports {vlow vhigh}]

# rst_n asserts every flop's reset at once and is released through a reset
# synchroniser in each clock domain, so no path from the port is timed.
set_false_path -from [get_ports rst_n]

# ------------------------------------------------------------------------------
# Register port and outputs
# ------------------------------------------------------------------------------
set register_inputs [get_ports {reg_addr[*] reg_wdata[*] reg_we}]

set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]

set_input_delay  -clock clk_ref -max 2.0 $register_inputs
set_input_delay  -clock clk_ref -min 0.1 $register_inputs

set_output_delay -clock clk_ref -max 2.0 [all_outputs]
set_output_delay -clock clk_ref -min 0.0 [all_outputs]

set_load 0.010 [all_outputs]

# ------------------------------------------------------------------------------
# Derate
# ------------------------------------------------------------------------------
set_timing_derate -early 0.95
set_timing_derate -late  1.05
