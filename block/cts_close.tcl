set kept 0
foreach inst [[ord::get_db_block] getInsts] {
  if { [string match "whs_*" [[$inst getMaster] getName]] } {
    $inst setDoNotTouch 1
    incr kept
  }
}
puts "cts_close: dont_touch on $kept whs_ instances again"

# REPAIR AFTER THE TREE
# The flow's own repair in its CTS step is skipped (SKIP_CTS_REPAIR_TIMING), because it would run
# before this script has set dont_touch again.
estimate_parasitics -placement
repair_timing_helper
detailed_placement
check_placement -verbose
