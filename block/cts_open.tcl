# The tree builder stops with ODB-0370 where it must reconnect the CLK pin of an instance with
# dont_touch. So dont_touch is lifted from the clocked whs_ instances until cts_close.tcl, and the
# instance check on the routed netlist shows that none was swapped or removed meanwhile.
set opened 0
foreach inst [[ord::get_db_block] getInsts] {
  set master [$inst getMaster]
  if { [string match "whs_*" [$master getName]] && [$master findMTerm CLK] != "NULL" } {
    $inst setDoNotTouch 0
    incr opened
  }
}
puts "cts_open: dont_touch lifted from $opened clocked whs_ instances"
