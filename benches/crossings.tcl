#!/usr/bin/env tclsh
# Each block's shortest bench once at the crossings of the specification's ranges, two runs at a time

set project [file normalize [file join [file dirname [info script]] ..]]
set out [file normalize [expr {[llength $argv] > 0 ? [lindex $argv 0] : [file join $project build crossings]}]]
set slots 2

# crossings: name, then the arguments that place it
set crossings {
    ff_hot_low  {--corner ff_cold --at vdd=1.71 --at temp=85 --at vddd=1.08}
    ss_hot_bcs  {--corner ss_hot_bcs}
    ff_cold_wcs {--corner ff_cold_wcs}
    tt_hot      {--corner tt --at temp=85}
    tt_cold     {--corner tt --at temp=-40}
}
set benches {trim startup sparam system oddmode power}
if {[llength $argv] > 1} { set benches [lrange $argv 1 end] }

cd $project
file mkdir $out
set revision [string trim [exec git log -1 --format=%h]]
set changed [string trim [exec git status --short --untracked-files=no]]

set queue {}
foreach {crossing placement} $crossings {
    foreach bench $benches {
        set folder [file join $out $crossing $bench]
        lappend queue [list $crossing $bench [list signoff sim benches/crossings.toml $bench {*}$placement \
            --samples 0 --out $folder]]
    }
}

# a run's output goes to its own log, read back once it has ended
proc finished {channel crossing bench log} {
    global running failures
    if {![eof $channel]} {
        puts -nonewline $log [read $channel]
        return
    }
    fconfigure $channel -blocking 1
    set failed [catch {close $channel}]
    close $log
    if {$failed} {
        puts "$crossing $bench: the run failed or missed a row"
        lappend failures "$crossing $bench"
    } else {
        puts "$crossing $bench: done"
    }
    incr running -1
}

set running 0
set failures {}
foreach entry $queue {
    while {$running >= $slots} { vwait running }
    lassign $entry crossing bench command
    file mkdir [file join $out $crossing]
    set log [open [file join $out $crossing $bench.log] w]
    puts $log "\$ [join $command]"
    set channel [open |[concat $command [list 2>@1]] r]
    fconfigure $channel -blocking 0
    fileevent $channel readable [list finished $channel $crossing $bench $log]
    incr running
}
while {$running > 0} { vwait running }

# summary of every run's own output, with the revision it ran on
set summary [open [file join $out summary.txt] w]
puts $summary "revision $revision"
if {$changed ne {}} { puts $summary "with uncommitted changes:\n$changed" }
foreach entry $queue {
    lassign $entry crossing bench
    set handle [open [file join $out $crossing $bench.log] r]
    puts $summary "\n== $crossing $bench\n[string trim [read $handle]]"
    close $handle
}
if {[llength $failures] > 0} { puts $summary "\nfailed or missed a row: [join $failures {, }]" }
close $summary
puts "summary in [file join $out summary.txt]"
if {[llength $failures] > 0} { exit 1 }
