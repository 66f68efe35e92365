# Trim logic through the stock OpenROAD flow, then timed at the slow and fast corners
#
#   tclsh flow/run.tcl ?RUN_FOLDER?
#
# The run folder defaults to $SIGNOFF_DIR when signoff runs the bench, or else build/flow.

proc fail {message} {
  puts stderr "flow: $message"
  exit 1
}

proc read_text {path} {
  if {![file isfile $path]} {
    fail "missing $path"
  }
  set channel [open $path]
  set text [read $channel]
  close $channel
  return $text
}

set root [file normalize [file join [file dirname [info script]] ..]]
set flow_dir [file join $root flow]

if {[llength $argv] > 1} {
  fail "usage: tclsh flow/run.tcl ?RUN_FOLDER?"
} elseif {[llength $argv] == 1} {
  set run_dir [lindex $argv 0]
} elseif {[info exists env(SIGNOFF_DIR)] && $env(SIGNOFF_DIR) ne ""} {
  set run_dir $env(SIGNOFF_DIR)
} else {
  set run_dir [file join $root build flow]
}
set run_dir [file normalize $run_dir]

# tools
if {![info exists env(FLOW_HOME)] || [file pathtype $env(FLOW_HOME)] ne "absolute"
    || ![file isfile [file join $env(FLOW_HOME) Makefile]]} {
  fail "FLOW_HOME does not name the stock flow"
}
foreach tool {make yosys openroad sta klayout} {
  if {[auto_execok $tool] eq ""} {
    fail "$tool is not on PATH"
  }
}

# Yosys's abc writes its scratch files under TMPDIR. An empty HOME (as in CI) is given a folder of the run's
# own, so that no tool writes its settings into the project.
set env(TMPDIR) /tmp
if {![info exists env(HOME)] || $env(HOME) eq "" || ![file writable $env(HOME)]} {
  set env(HOME) [file join $run_dir home]
  file mkdir $env(HOME)
}

# stock flow
set work_dir [file join $run_dir orfs]
file delete -force $work_dir
file mkdir $work_dir
set flow_log [file join $run_dir flow.log]
set started [clock milliseconds]
if {[catch {
  exec make -C $work_dir -f [file join $env(FLOW_HOME) Makefile] \
      DESIGN_CONFIG=[file join $flow_dir config.mk] WORK_HOME=$work_dir >& $flow_log
} message]} {
  catch {puts stderr [exec tail -n 30 $flow_log]}
  fail "the stock flow stopped: $message"
}
puts stderr "flow: stock flow done in [expr {([clock milliseconds] - $started) / 1000}] s, log $flow_log"

set results [file join $work_dir results ihp-sg13g2 pa_trim base]
set reports [file join $work_dir reports ihp-sg13g2 pa_trim base]
foreach name {6_final.odb 6_final.v 6_final.spef} {
  if {![file isfile [file join $results $name]]} {
    fail "the flow wrote no $name"
  }
}

# Routing violations. The detailed router lists each one as a "violation type:" entry, and writes an empty
# report when there are none.
set drc_report [file join $reports 5_route_drc.rpt]
set drc_violations [regexp -all -line {^\s*violation type:} [read_text $drc_report]]
set route_log [file join $work_dir logs ihp-sg13g2 pa_trim base 5_2_route.log]
set route_text [read_text $route_log]
set router_counts [regexp -all -inline -line {DRT-0199\]\s+Number of violations = (\d+)} $route_text]
if {[llength $router_counts] == 0 || [lindex $router_counts end] != $drc_violations} {
  fail "$drc_report lists $drc_violations violations, against the router's last count in $route_log"
}

# Antenna violations. The flow's last check after detailed routing writes its report, which is empty when no
# net fails, and its count of failing nets to the routing log.
read_text [file join $reports drt_antennas.log]
set antenna_counts [regexp -all -inline -line {ANT-0002\] Found (\d+) net violations} $route_text]
if {[llength $antenna_counts] == 0} {
  fail "no antenna count in $route_log"
}
set antenna_violations [lindex $antenna_counts end]

# Timing, one corner a session with the flow's extracted parasitics and a 5% derate
set platform_lib [file join $env(FLOW_HOME) platforms ihp-sg13g2 lib]
set corners [dict create \
    slow [file join $platform_lib sg13g2_stdcell_slow_1p08V_125C.lib] \
    fast [file join $platform_lib sg13g2_stdcell_fast_1p32V_m40C.lib]]
set slacks [dict create]

dict for {corner liberty} $corners {
  set script [file join $run_dir sta_$corner.tcl]
  set log [file join $run_dir sta_$corner.log]
  set channel [open $script w]
  puts $channel "read_liberty [list $liberty]
read_verilog [list [file join $results 6_final.v]]
link_design pa_trim
read_sdc [list [file join $flow_dir pa_trim.sdc]]
set_propagated_clock \[all_clocks\]
read_spef [list [file join $results 6_final.spef]]
set_timing_derate -early 0.95
set_timing_derate -late 1.05
check_setup -verbose
report_checks -path_delay max -format full_clock_expanded -digits 3
report_checks -path_delay min -format full_clock_expanded -digits 3
puts \"worst setup slack: \[format %.4f \[worst_slack -max\]\]\"
puts \"worst hold slack: \[format %.4f \[worst_slack -min\]\]\"
"
  close $channel
  if {[catch {exec sta -no_init -no_splash -exit $script >& $log} message]} {
    fail "OpenSTA stopped at the $corner corner: $message (log $log)"
  }
  set text [read_text $log]
  if {[regexp -line {^(Error|Warning).*} $text line]} {
    fail "OpenSTA at the $corner corner: $line"
  }
  if {![regexp -line {^worst setup slack: (-?[0-9.]+)$} $text -> setup]
      || ![regexp -line {^worst hold slack: (-?[0-9.]+)$} $text -> hold]} {
    fail "no slack in $log"
  }
  dict set slacks $corner [expr {min($setup, $hold)}]
  puts stderr "flow: $corner corner setup $setup ns, hold $hold ns"
}

puts "violations = [expr {$drc_violations + $antenna_violations}]"
puts "slack_slow_ns = [dict get $slacks slow]"
puts "slack_fast_ns = [dict get $slacks fast]"
