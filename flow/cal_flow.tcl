#!/usr/bin/env tclsh

proc stop {message {log ""}} {
  puts stderr "cal_flow: $message"
  if {$log ne "" && [file exists $log]} {
    set channel [open $log]
    set lines [split [read $channel] "\n"]
    close $channel
    puts stderr [join [lrange $lines end-40 end] "\n"]
  }
  exit 1
}

proc read_file {path} {
  if {![file exists $path]} {
    stop "missing $path"
  }
  set channel [open $path]
  set text [read $channel]
  close $channel
  return $text
}

set root [pwd]
set flow_dir [file join $root flow]
if {![info exists ::env(FLOW_HOME)] || ![file exists $::env(FLOW_HOME)/Makefile]} {
  stop "FLOW_HOME does not hold the flow"
}
set flow_home $::env(FLOW_HOME)
if {[info exists ::env(SIGNOFF_DIR)] && $::env(SIGNOFF_DIR) ne ""} {
  set run [file normalize [file join $::env(SIGNOFF_DIR) flow]]
} else {
  set run [file join $root build flow]
}
file delete -force $run
file mkdir $run
set ::env(TMPDIR) /tmp

# synthesis to routing and extraction
cd $run
set flow_log [file join $run flow.log]
if {[catch {
  exec make -f $flow_home/Makefile DESIGN_CONFIG=$flow_dir/config.mk WORK_HOME=$run \
      NUM_CORES=1 finish >& $flow_log
}]} {
  stop "the flow failed" $flow_log
}
set results [file join $run results ihp-sg13g2 calibration base]
set logs [file join $run logs ihp-sg13g2 calibration base]
set reports [file join $run reports ihp-sg13g2 calibration base]
foreach name {6_final.odb 6_final.spef} {
  if {![file exists [file join $results $name]]} {
    stop "the flow wrote no $name" $flow_log
  }
}

# violations after detailed routing
set route_log [read_file [file join $logs 5_2_route.log]]
set counts [regexp -all -inline {Number of violations = (\d+)} $route_log]
if {[llength $counts] == 0} {
  stop "the detailed router reported no violation count"
}
set drc_violations [lindex $counts end]
set drc_report [read_file [file join $reports 5_route_drc.rpt]]
set listed [regexp -all -line {^\s*violation type:} $drc_report]
if {$listed > $drc_violations} {
  set drc_violations $listed
}

# one corner loaded at a time
set liberty [file join $flow_home platforms ihp-sg13g2 lib]
set figures {}
foreach {corner file} {
  slow sg13g2_stdcell_slow_1p08V_125C.lib
  fast sg13g2_stdcell_fast_1p32V_m40C.lib
} {
  set ::env(SLACK_CORNER) $corner
  set ::env(SLACK_RESULTS) $results
  set ::env(SLACK_LIBERTY) [file join $liberty $file]
  set ::env(SLACK_SDC) [file join $flow_dir constraint.sdc]
  set sta_log [file join $run sta_$corner.log]
  if {[catch {
    exec openroad -no_init -threads 1 -exit [file join $flow_dir slack.tcl] >& $sta_log
  }]} {
    stop "timing at the $corner corner failed" $sta_log
  }
  set text [read_file $sta_log]
  foreach check {setup hold} {
    set name ${check}_slack_${corner}_ns
    if {![regexp -line "^$name = (-?\[0-9\]+\\.\[0-9\]+)\$" $text -> value]} {
      stop "no $name in $sta_log" $sta_log
    }
    lappend figures $name $value
  }
}

# no figure unless every step finished
foreach {name value} $figures {
  puts "$name = $value"
}
puts "drc_violations = $drc_violations"
