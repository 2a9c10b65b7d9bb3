# DESIGN
read_liberty $::env(CORNER_LIB)
read_db $::env(FLOW_RESULTS)/6_final.odb
read_sdc $::env(FLOW_SDC)
set_propagated_clock [all_clocks]
read_spef $::env(FLOW_RESULTS)/6_final.spef

# TIMING
report_checks -path_delay min_max -format end -group_path_count 5
puts "setup_slack_ns = [worst_slack -max]"
puts "hold_slack_ns = [worst_slack -min]"

# ELECTRICAL
# The violation counts crash OpenSTA unless a check report has run first in the session.
report_check_types -max_slew -max_capacitance -max_fanout -violators
puts "max_slew = [sta::max_slew_violation_count]"
puts "max_capacitance = [sta::max_capacitance_violation_count]"
puts "max_fanout = [sta::max_fanout_violation_count]"

# LAYOUT
puts "antenna_nets = [check_antennas]"

set unrouted 0
foreach net [[ord::get_db_block] getNets] {
  if { [$net isSpecial] } {
    continue
  }
  set pins [expr {[llength [$net getITerms]] + [llength [$net getBTerms]]}]
  if { $pins > 1 && [$net getWire] eq "NULL" } {
    incr unrouted
  }
}
puts "unrouted_nets = $unrouted"
