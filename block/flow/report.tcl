# octick.block reads the "oc_report NAME VALUE" lines. OC_LIBS holds one corner's Liberty
# files, and OC_ODB, OC_SDC and OC_SPEF the routed block's.

proc say { name value } {
  puts "oc_report $name $value"
}

read_db $::env(OC_ODB)
foreach lib $::env(OC_LIBS) {
  read_liberty $lib
}
read_sdc $::env(OC_SDC)
set_propagated_clock [all_clocks]
read_spef $::env(OC_SPEF)

# TIMING
# Recovery and removal of the dffr are max and min checks, so they are among these.
say setup_slack_ns [format %.4f [expr {[sta::worst_slack_cmd max] * 1e9}]]
say hold_slack_ns [format %.4f [expr {[sta::worst_slack_cmd min] * 1e9}]]
foreach {kind name} {max setup min hold} {
  set worst [lindex [find_timing_paths -path_delay $kind -sort_by_slack -group_path_count 1] 0]
  say "${name}_path" "[get_full_name [[[$worst path] start_path] pin]]->[get_full_name [$worst pin]]"
}
report_checks -path_delay max -format full_clock_expanded -fields {slew capacitance}
report_checks -path_delay min -format full_clock_expanded -fields {slew capacitance}
report_clock_skew
report_check_types -max_slew -max_capacitance -violators

# FLOORPLAN
set block [ord::get_db_block]
set core [$block getCoreArea]
set dbu [$block getDbUnitsPerMicron]
say core_width_um [format %.3f [expr {double([$core dx]) / $dbu}]]
say core_height_um [format %.3f [expr {double([$core dy]) / $dbu}]]
set die [$block getDieArea]
say die_width_um [format %.3f [expr {double([$die dx]) / $dbu}]]
say die_height_um [format %.3f [expr {double([$die dy]) / $dbu}]]
foreach inst [$block getInsts] {
  set master [$inst getMaster]
  if { [sta::find_liberty_cell [$master getName]] eq "NULL" } {
    say "no_liberty [$inst getName]" [$master getName]
  }
  say "instance [$inst getName]" "[$master getName] [format %.4f [expr {double([$master getWidth]) * [$master getHeight] / $dbu / $dbu}]]"
}
say done 1
