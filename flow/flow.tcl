set root [file dirname [file dirname [file normalize [info script]]]]
set work [file join $root build flow]
set results [file join $work results]
set logs [file join $work logs]
set reports [file join $work reports]

set flow_home /opt/orfs/flow
if {[info exists env(FLOW_HOME)]} {
  set flow_home $env(FLOW_HOME)
}
set make [list make -f [file join $flow_home Makefile] \
  DESIGN_CONFIG=[file join $root flow config.mk] WORK_HOME=$work \
  RESULTS_DIR=$results LOG_DIR=$logs REPORTS_DIR=$reports \
  OBJECTS_DIR=[file join $work objects] NUM_CORES=1]

proc fail {message} {
  puts stderr "flow: $message"
  exit 1
}

proc number {text what} {
  if {![string is double -strict $text]} {
    fail "$what reads $text, not a number"
  }
  return $text
}

proc metric {file key} {
  if {![file exists $file]} {
    fail "no [file tail $file] from the flow"
  }
  set channel [open $file]
  set text [read $channel]
  close $channel
  if {![regexp "\"$key\": *(\[^,\}\\s\]+)" $text -> value]} {
    fail "no $key in [file tail $file]"
  }
  return [number $value $key]
}

# fresh run
file delete -force $work
file mkdir $work
cd $work
set start [clock seconds]
if {[catch {exec {*}$make >& flow.log}]} {
  fail "the flow stopped, see build/flow/flow.log"
}
puts stderr "flow: [expr {[clock seconds] - $start}] s"

# routing
set route [file join $logs 5_2_route.json]
set drc [metric $route detailedroute__route__drc_errors]
set antenna [metric $route detailedroute__antenna__violating__nets]
set unrouted [metric $route detailedroute__route__net__unrouted]

foreach file {6_final.v 6_final.sdc 6_final.spef} {
  if {![file exists [file join $results $file]]} {
    fail "no $file from the flow"
  }
}

# the final report gives only the worst over both corners, so each corner
# is timed again by itself on the final netlist and parasitics
foreach corner {slow fast} {
  set variable [string toupper $corner]_LIB_FILES
  if {[catch {exec {*}$make -s print-$variable} printed]
      || ![regexp "$variable: (\[^\n\]+)" $printed -> libraries]} {
    fail "no $variable from the flow configuration"
  }

  set report [file join $reports 6_sta_$corner.rpt]
  set script [file join $work sta_$corner.tcl]
  set channel [open $script w]
  foreach library $libraries {
    puts $channel "read_liberty $library"
  }
  puts $channel "read_verilog [file join $results 6_final.v]"
  puts $channel "link_design argil_corr"
  puts $channel "read_sdc [file join $results 6_final.sdc]"
  puts $channel "read_spef [file join $results 6_final.spef]"
  puts $channel "set_timing_derate -early 0.95"
  puts $channel "set_timing_derate -late 1.05"
  puts $channel "report_worst_slack -max -digits 4 > $report"
  puts $channel "report_worst_slack -min -digits 4 >> $report"
  close $channel
  if {[catch {exec sta -no_splash -exit $script >& sta_$corner.log}]} {
    fail "sta stopped at the $corner corner, see build/flow/sta_$corner.log"
  }

  if {![file exists $report]} {
    fail "no timing report at the $corner corner"
  }
  set channel [open $report]
  set text [read $channel]
  close $channel
  foreach check {max min} {
    if {![regexp "worst slack $check (\\S+)" $text -> value]} {
      fail "no $check slack in [file tail $report]"
    }
    set slack($check) [number $value "$check slack at the $corner corner"]
  }
  set worst($corner) [expr {min($slack(max), $slack(min))}]
}

set cells [metric [file join $logs 6_report.json] finish__design__instance__count__stdcell]

puts "violations = [expr {int($drc + $antenna + $unrouted)}]"
puts "slack_slow_ns = $worst(slow)"
puts "slack_fast_ns = $worst(fast)"
puts "cells = [expr {int($cells)}]"
