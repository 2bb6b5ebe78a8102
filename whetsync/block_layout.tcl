foreach lib $::env(BLOCK_LIBS) {
  read_liberty $lib
}
read_db $::env(BLOCK_ODB)
set block [ord::get_db_block]
set out [open $::env(BLOCK_LAYOUT) w]

puts $out "dbu [$block getDbUnitsPerMicron]"
foreach {kind box} [list die [$block getDieArea] core [$block getCoreArea]] {
  puts $out "$kind [$box xMin] [$box yMin] [$box xMax] [$box yMax]"
}

foreach row [$block getRows] {
  set box [$row getBBox]
  puts $out "row [$row getName] [[$row getSite] getName] [$row getOrient]\
    [$box xMin] [$box yMin] [$box xMax] [$box yMax]"
}

foreach inst [$block getInsts] {
  set master [[$inst getMaster] getName]
  if { [string match "whs_*" $master] } {
    set box [$inst getBBox]
    puts $out "inst [$inst getName] $master [$inst getOrient]\
      [$box xMin] [$box yMin] [$box xMax] [$box yMax]"
  }
}
# TIMING
read_sdc $::env(BLOCK_SDC)
read_spef $::env(BLOCK_SPEF)
set_propagated_clock [all_clocks]
foreach {check sense} {setup max hold min} {
  puts $out "slack $check [sta::time_sta_ui [sta::worst_slack_cmd $sense]]"
}

# RESET_B SLEWS
foreach inst [$block getInsts] {
  set master [$inst getMaster]
  if { [string match "whs_*" [$master getName]] && [$master findMTerm RESET_B] != "NULL" } {
    set pin [get_pins [$inst getName]/RESET_B]
    puts $out "slew [$inst getName] RESET_B [get_property $pin slew_max]"
  }
}
close $out
