source [file join [file dirname [info script]] whs_instances.tcl]
set kept [whs_instances]
foreach inst $kept {
  $inst setDoNotTouch 1
}
puts "cts_close: dont_touch on [llength $kept] whs_ instances again"

# REPAIR AFTER THE TREE
# The flow's own repair in its CTS step is skipped (SKIP_CTS_REPAIR_TIMING), because it would run
# before this script has set dont_touch again.
estimate_parasitics -placement
repair_timing_helper
detailed_placement
check_placement -verbose
