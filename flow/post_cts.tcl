# ----------------------------------------------------------------------------
# post_cts.tcl : clocks defined again and timing repaired
# ----------------------------------------------------------------------------

set ::clock_tree_built 1
source $::env(SUNCHILL_SDC)
set_propagated_clock [all_clocks]

# With both corners loaded, a ripple stage's clock takes the slow latency of
# the stages before it at the fast corner too, which shows hold misses of up
# to 30 ns that do not exist. Registers on divided clocks are therefore left
# out of hold repair in the flow, and run_flow.py judges their hold one corner
# at a time with the committed SDC.
set_false_path -hold -to [get_clocks {OSC_DIV* REF_DIV*}]

estimate_parasitics -placement
repair_timing_helper
detailed_placement
check_placement -verbose
