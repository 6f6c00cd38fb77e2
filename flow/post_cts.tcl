# Timing repair once the tree is built, with the in-lock view of fb that the tree builder can't take
set ::clock_tree_built 1
read_sdc $::env(LOGIC_SDC_FILE)
set_propagated_clock [all_clocks]
estimate_parasitics -placement

repair_timing_helper

set result [catch { detailed_placement } message]
if { $result != 0 } {
  error "Detailed placement failed after timing repair: $message"
}
check_placement -verbose
