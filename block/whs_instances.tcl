proc whs_instances { {clocked_only 0} } {
  set found {}
  foreach inst [[ord::get_db_block] getInsts] {
    set master [$inst getMaster]
    if { [string match "whs_*" [$master getName]]
         && (!$clocked_only || [$master findMTerm CLK] != "NULL") } {
      lappend found $inst
    }
  }
  return $found
}
