source $::env(SCRIPTS_DIR)/load.tcl
load_design 6_final.odb 6_final.sdc
read_spef $::env(RESULTS_DIR)/6_final.spef

set report $::env(REPORTS_DIR)/apamir_ctrl_flow.rpt
set out [open $report w]

# WORST SLACK
foreach corner $::env(CORNERS) {
  foreach delay {max min} {
    puts $out [format "worst_slack %s %s %.4f" $corner $delay \
      [sta::worst_slack -scene $corner -$delay]]
  }
}

# UNROUTED NETS
set unrouted 0
foreach net [[ord::get_db_block] getNets] {
  if { [$net getSigType] in {POWER GROUND} } { continue }
  set pins [expr { [llength [$net getITerms]] + [llength [$net getBTerms]] }]
  if { $pins >= 2 && [$net getWire] == "NULL" } { incr unrouted }
}
puts $out "unrouted_nets $unrouted"

# UNCONSTRAINED OUTPUTS
set unconstrained 0
foreach port [all_outputs] {
  if { [llength [find_timing_paths -to $port -path_delay max]] == 0 } { incr unconstrained }
}
puts $out "unconstrained_outputs $unconstrained"

# SWITCHES OFF THE DELAYED PATH
# Each switch control must be reached through the delay cells, where the
# break before make is timed.
set untimed 0
foreach port {NON NONB TON TONB} {
  set paths [find_timing_paths -through [get_pins u_bbm_dly2/X] -to [get_ports $port] -path_delay min]
  if { [llength $paths] == 0 } { incr untimed }
}
puts $out "untimed_switches $untimed"
close $out

# PATHS
foreach corner $::env(CORNERS) {
  foreach delay {max min} {
    set out [open $report a]
    puts $out "\npaths $corner $delay"
    close $out
    report_checks -scenes $corner -path_delay $delay -group_path_count 100 \
      -endpoint_path_count 1 -format summary >> $report
  }
}
