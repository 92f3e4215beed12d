# Timing is repaired here rather than in the stock CTS step, with the clock
# marked as built so that the SDC's propagated latencies apply. SDC_FILE is no
# longer set at this stage, so the flow passes the path as LNA_SEQ_SDC.
set ::clock_tree_built 1
source $::env(LNA_SEQ_SDC)
estimate_parasitics -placement
repair_timing_helper
detailed_placement
check_placement -verbose
