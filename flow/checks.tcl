set results $::env(FLOW_RESULTS)
set drc_report $::env(FLOW_REPORTS)/final_drc.rpt

read_db $results/6_final.odb
if { ![design_is_routed] } {
  error "the final design has unrouted nets"
}

# ROUTING DRC
file delete -force $drc_report
drt::check_drc -output_file $drc_report
if { ![file exists $drc_report] } {
  error "check_drc wrote no report"
}
set stream [open $drc_report]
set drc 0
while { [gets $stream line] >= 0 } {
  if { [string match "violation type:*" [string trim $line]] } {
    incr drc
  }
}
close $stream
puts "drc_violations = $drc"

# ANTENNAS
set antennas [check_antennas -report_file $::env(FLOW_REPORTS)/final_antennas.rpt]
if { ![string is integer -strict $antennas] } {
  error "check_antennas returned '$antennas'"
}
puts "antenna_violations = $antennas"
