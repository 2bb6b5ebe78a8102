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
source [file join [file dirname [info script]] whs_instances.tcl]
set kept [whs_instances]
if { [llength $kept] == 0 } {
  error "keep_cells: no whs_ instance in the synthesised netlist"
}
foreach inst $kept {
  $inst setDoNotTouch 1
}
puts "keep_cells: dont_touch on [llength $kept] whs_ instances"
