# SUPPLIES
# global_connect skips an instance with dont_touch (ODB-0383), which would leave its supplies open
# and fail the block's LVS. So they are connected here, by the platform's PDN rules, before
# dont_touch is set.
add_global_connection -net {VDD} -inst_pattern {.*} -pin_pattern {VPWR} -power
add_global_connection -net {VDD} -inst_pattern {.*} -pin_pattern {VPB}
add_global_connection -net {VSS} -inst_pattern {.*} -pin_pattern {VGND} -ground
add_global_connection -net {VSS} -inst_pattern {.*} -pin_pattern {VNB}
global_connect

# DONT_TOUCH ON EVERY WHS_ INSTANCE
set kept 0
foreach inst [[ord::get_db_block] getInsts] {
  if { [string match "whs_*" [[$inst getMaster] getName]] } {
    $inst setDoNotTouch 1
    incr kept
  }
}
if { $kept == 0 } {
  error "keep_cells: no whs_ instance in the synthesised netlist"
}
puts "keep_cells: dont_touch on $kept whs_ instances"
