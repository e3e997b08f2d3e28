set margin $::env(HOLD_SLACK_MARGIN)

# SHORT HOLD CHECKS
# rsz buffers no dont_touch net and moves no load pin of a dont_touch instance, so the net
# and the instance of each check short of the margin are freed while repair_timing -hold
# alone runs, and kept again after it.
log_cmd estimate_parasitics -global_routing
set ends {}
foreach path [find_timing_paths -path_delay min -slack_max $margin -group_path_count 1000 \
                -endpoint_path_count 1] {
  set pin [$path pin]
  lappend ends [get_full_name $pin]
  unset_dont_touch [get_nets -of_objects $pin]
  unset_dont_touch [get_cells -of_objects $pin]
}
puts "Hold checks within [expr {$margin * 1000}] ps: [llength $ends] ([join $ends {, }])"

set before {}
foreach inst [[ord::get_db_block] getInsts] {
  dict set before [$inst getName] 1
}

# REPAIR
# The repair times with the placement estimate. rsz backs out a hold buffer that slows its
# driver's edge by more than 20 %, and the global-route estimate of the new, unrouted net
# (about 2.7 fF against 1.0 fF routed) trips that check on our flip-flops' Q.
#
# The kit's delay cells are left out. A sg13g2_dlygate4sd3_1 would take 0.6 ns of the
# release synchroniser's settling time at ss where about 25 ps is needed, and with one in
# the block the bench syncgen finds no operating point at ss and -40 C.
set delay_cells [get_lib_cells */sg13g2_dlygate*]
if { [llength $ends] > 0 } {
  log_cmd global_route -start_incremental
  log_cmd estimate_parasitics -placement
  set_dont_use $delay_cells
  log_cmd repair_timing -hold -hold_margin $margin -verbose
  unset_dont_use $delay_cells
  log_cmd detailed_placement
  log_cmd global_route -end_incremental \
    -congestion_report_file $::env(REPORTS_DIR)/congestion_post_repair_hold.rpt
  log_cmd estimate_parasitics -global_routing
  write_guides $::env(RESULTS_DIR)/route.guide
}

# KEEP
# The supplies are joined first, because global_connect passes over dont_touch instances.
global_connect
foreach pin $ends {
  set_dont_touch [get_nets -of_objects [get_pins $pin]]
  set_dont_touch [get_cells -of_objects [get_pins $pin]]
}
foreach inst [[ord::get_db_block] getInsts] {
  if { [dict exists $before [$inst getName]] } {
    continue
  }
  set_dont_touch [get_cells [$inst getName]]
  foreach iterm [$inst getITerms] {
    set net [$iterm getNet]
    if { $net ne "NULL" && [$net getSigType] eq "SIGNAL" } {
      set_dont_touch [get_nets [$net getName]]
    }
  }
}
report_worst_slack -min -digits 4
