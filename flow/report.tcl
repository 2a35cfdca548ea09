# The routed decimator at one corner (run by flow/run.sh, one openroad session a corner,
# so no corner's delays mix with another's). Reads the flow's final database and the
# parasitics that the flow extracted from the routed layout (OpenRCX), the corner's
# Liberty and the committed constraints with their 5 % derate, and prints
#   setup_slack_CORNER_ns = N, hold_slack_CORNER_ns = N      (worst, all path groups)
#   antenna_violations = N                                   (with FLOW_ANTENNA=1)
# Environment: FLOW_RESULTS (the flow's results folder), FLOW_CORNER, FLOW_LIB, FLOW_SDC.
foreach name {FLOW_RESULTS FLOW_CORNER FLOW_LIB FLOW_SDC} {
  if {![info exists ::env($name)]} { puts "report: $name is not set"; exit 1 }
}
set res $::env(FLOW_RESULTS)
set corner $::env(FLOW_CORNER)
foreach f [list $::env(FLOW_LIB) $::env(FLOW_SDC) $res/6_final.odb $res/6_final.spef] {
  if {![file exists $f]} { puts "report: missing $f"; exit 1 }
}

read_liberty $::env(FLOW_LIB)
read_db $res/6_final.odb
read_sdc $::env(FLOW_SDC)
set_propagated_clock [all_clocks]
read_spef $res/6_final.spef

# every register endpoint must be timed: an unconstrained path would read as no slack
check_setup -verbose -unconstrained_endpoints
set setup [sta::worst_slack -max]
set hold  [sta::worst_slack -min]
foreach {what value} [list setup $setup hold $hold] {
  if {![string is double -strict $value] || abs($value) > 1e6} {
    puts "report: no $what path was timed at $corner ($value)"
    exit 1
  }
}
report_checks -path_delay max -digits 3
report_checks -path_delay min -digits 3
puts [format "setup_slack_%s_ns = %.3f" $corner $setup]
puts [format "hold_slack_%s_ns = %.3f" $corner $hold]

if {[info exists ::env(FLOW_ANTENNA)] && $::env(FLOW_ANTENNA) == 1} {
  set ant [check_antennas]
  if {![string is integer -strict $ant]} { puts "report: check_antennas gave '$ant'"; exit 1 }
  puts "antenna_violations = $ant"
}
