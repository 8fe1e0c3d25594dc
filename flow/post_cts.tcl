# SDC_FILE is gone by this stage, so the constraints come back through MERTX_SDC
set ::clock_tree_built 1
source $::env(MERTX_SDC)

estimate_parasitics -placement
repair_timing_helper

set result [catch { detailed_placement } message]
if { $result != 0 } {
  error "detailed placement after the tree failed: $message"
}
check_placement -verbose
