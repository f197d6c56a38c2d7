# routed design at one Liberty corner, 5% derate
set corner $::env(SLACK_CORNER)
set results $::env(SLACK_RESULTS)

read_liberty $::env(SLACK_LIBERTY)
read_db $results/6_final.odb
read_sdc $::env(SLACK_SDC)
read_spef $results/6_final.spef
set_propagated_clock [all_clocks]

set_timing_derate -early -cell_delay 0.95
set_timing_derate -late -cell_delay 1.05
set_timing_derate -early -net_delay 0.95
set_timing_derate -late -net_delay 1.05

if { ![check_setup -verbose] } {
  error "constraints leave ports or endpoints untimed"
}

report_checks -path_delay max -format full_clock_expanded -digits 3
report_checks -path_delay min -format full_clock_expanded -digits 3

# an empty path group reads as a huge slack
foreach {name min_max} {setup max hold min} {
  set slack [sta::time_sta_ui [sta::worst_slack_cmd $min_max]]
  if { abs($slack) > 1e6 } {
    error "no timed path for $name"
  }
  puts "${name}_slack_${corner}_ns = [format %.3f $slack]"
}
