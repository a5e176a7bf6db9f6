# ==============================================================================
# constraint.sdc         pll_ctrl timing constraints
# ==============================================================================

# ------------------------------------------------------------------------------
# Clocks
# ------------------------------------------------------------------------------
set clk_period 8.0

# In fractional mode fb carries fbf, whose shortest division is 28 oscillator
# cycles, 6.5 ns on a trial band at 4.3 GHz. Both are timed at 6.0 ns.
create_clock -name clk_ref -period $clk_period [get_ports clk_ref]
create_clock -name fb      -period 6.0 [get_ports fb]
create_clock -name fbf     -period 6.0 [get_ports fbf]

set_clock_uncertainty -setup 0.20 [all_clocks]
set_clock_uncertainty -hold  0.05 [all_clocks]

# fb clocks only the Gray counter and its reset synchroniser. The count is
# sampled on the falling clk_ref edge and passes a two-flop synchroniser. Its
# bits must still arrive within one fb period of each other, so the paths
# from fb to clk_ref are bounded to one period with the clock latencies left
# out, and their hold is not timed.
set_max_delay 6.0 -from [get_clocks fb] -to [get_clocks clk_ref] -ignore_clock_latency
set_false_path -hold -from [get_clocks fb] -to [get_clocks clk_ref]

# The fb domain takes only its reset from outside, through its own reset
# synchroniser, so no path into it is timed.
set_false_path -from [get_clocks clk_ref] -to [get_clocks fb]

# fbf clocks the modulator. A word crosses from clk_ref by a toggle handshake
# and is loaded three fbf edges after the toggle, and the toggle returns
# through a two-flop synchroniser. The paths both ways are bounded to one fbf
# period with the clock latencies left out, and their hold is not timed.
set_max_delay 6.0 -from [get_clocks clk_ref] -to [get_clocks fbf] -ignore_clock_latency
set_max_delay 6.0 -from [get_clocks fbf] -to [get_clocks clk_ref] -ignore_clock_latency
set_false_path -hold -from [get_clocks clk_ref] -to [get_clocks fbf]
set_false_path -hold -from [get_clocks fbf] -to [get_clocks clk_ref]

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
set ratio_outputs   [get_ports {ratio[*]}]
set ref_outputs     [get_ports {enable amp_fast band[*] hold pump_en div_rst out_sel[*]
                                frac_en cp_eighth cp_offset lf_r1x lf_c1x lf_r3
                                slip_clr locked cal_fail reg_rdata[*]}]

set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]

set_input_delay  -clock clk_ref -max 2.0 $register_inputs
set_input_delay  -clock clk_ref -min 0.1 $register_inputs

set_output_delay -clock clk_ref -max 2.0 $ref_outputs
set_output_delay -clock clk_ref -min 0.0 $ref_outputs

# The divider loads ratio at its next output edge.
set_output_delay -clock fbf     -max 2.0 $ratio_outputs
set_output_delay -clock fbf     -min 0.0 $ratio_outputs

set_load 0.010 [all_outputs]

# ------------------------------------------------------------------------------
# Derate
# ------------------------------------------------------------------------------
set_timing_derate -early 0.95
set_timing_derate -late  1.05
