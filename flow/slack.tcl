# ==============================================================================
# slack.tcl              worst slack of the routed controller per corner
# ==============================================================================

# ------------------------------------------------------------------------------
# Libraries and layout
# ------------------------------------------------------------------------------
define_corners slow fast
read_liberty -corner slow $::env(SLOW_LIB)
read_liberty -corner fast $::env(FAST_LIB)

read_verilog $::env(RESULTS)/6_final.v
link_design  $::env(DESIGN)
read_sdc     $::env(RESULTS)/6_final.sdc
read_spef    $::env(RESULTS)/6_final.spef

# The derate is set again in case the written SDC has dropped it. Each edge
# takes its own command, since one command with both fails (STA-0110).
set_timing_derate -early 0.95
set_timing_derate -late  1.05
set_propagated_clock [all_clocks]

# ------------------------------------------------------------------------------
# Worst slack
# ------------------------------------------------------------------------------
report_parasitic_annotation

foreach corner {slow fast} {
    report_checks -corner $corner -path_delay max -format full_clock_expanded
    report_checks -corner $corner -path_delay min -format full_clock_expanded
}

foreach corner {slow fast} {
    puts [format "slack %s setup %.4f" $corner [worst_slack -corner $corner -max]]
    puts [format "slack %s hold %.4f"  $corner [worst_slack -corner $corner -min]]
}
