set corner $::env(TIMING_CORNER)
set results $::env(FLOW_RESULTS)

read_db $results/6_final.odb
foreach lib $::env(TIMING_LIBS) {
  read_liberty $lib
}
read_sdc $::env(FLOW_SDC)
set_propagated_clock [all_clocks]
read_spef $results/6_final.spef

set_timing_derate -early 0.95
set_timing_derate -late 1.05

# CONSTRAINT CHECKS
if { ![check_setup -verbose -unconstrained_endpoints -no_clock -loops -multiple_clock] } {
  error "the constraints leave part of the design untimed at the $corner corner"
}

# REPORTS
set report $::env(FLOW_REPORTS)/timing_$corner.rpt
report_checks -path_delay max -group_path_count 3 -fields {slew cap fanout} -digits 3 > $report
report_checks -path_delay min -group_path_count 3 -fields {slew cap fanout} -digits 3 >> $report
report_check_types -max_slew -max_capacitance -max_fanout -violators >> $report
report_clock_skew >> $report

# WORST SLACK
# An unconstrained check comes back as a huge slack, which must not pass.
foreach {check flag} {setup -max hold -min} {
  set slack [sta::worst_slack $flag]
  if { ![string is double -strict $slack] || abs($slack) > 1e6 } {
    error "no $check path timed at the $corner corner"
  }
  puts [format "%s_%s_ns = %.4f" $corner $check $slack]
}

# ELECTRICAL RULES
set electrical [expr {[sta::max_slew_violation_count] + [sta::max_capacitance_violation_count] \
  + [sta::max_fanout_violation_count]}]
puts "${corner}_electrical_violations = $electrical"
