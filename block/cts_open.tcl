# The tree builder stops with ODB-0370 where it must reconnect the CLK pin of an instance with
# dont_touch. So dont_touch is lifted from the clocked whs_ instances until cts_close.tcl, and the
# instance check on the routed netlist shows that none was swapped or removed meanwhile.
source [file join [file dirname [info script]] whs_instances.tcl]
set opened [whs_instances 1]
foreach inst $opened {
  $inst setDoNotTouch 0
}
puts "cts_open: dont_touch lifted from [llength $opened] clocked whs_ instances"
