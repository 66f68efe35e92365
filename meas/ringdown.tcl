#!/usr/bin/env tclsh
# Decay and frequency of the ringing after each kick of the odd-mode bench, from ngspice's wrdata

namespace eval ringdown {}

# table reading
# A header of names (wr_vecnames), one time column (wr_singlescale), then one column for each mode.
proc ringdown::read_table {path} {
    if {![file exists $path]} { error "no such data file: $path" }
    set handle [open $path r]
    set names [regexp -all -inline {\S+} [gets $handle]]
    if {[llength $names] < 2 || [string tolower [lindex $names 0]] ne "time"} {
        close $handle
        error "no header of time and mode names in $path"
    }
    set width [llength $names]
    # finite numbers only, since Tcl also reads nan and inf as doubles
    set number {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$}
    set times {}
    set columns [lrepeat [expr {$width - 1}] {}]
    set previous {}
    while {[gets $handle line] >= 0} {
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] == 0} continue
        if {[llength $fields] != $width} { close $handle; error "garbled row in $path: $line" }
        foreach value $fields {
            if {![regexp $number $value]} { close $handle; error "not a number in $path: $value" }
        }
        set time [lindex $fields 0]
        if {$previous ne {} && $time <= $previous} { close $handle; error "time does not rise in $path at $time" }
        set previous $time
        lappend times $time
        for {set column 1} {$column < $width} {incr column} {
            lset columns [expr {$column - 1}] end+1 [lindex $fields $column]
        }
    }
    close $handle
    if {[llength $times] < 10} { error "too few rows in $path" }
    return [list [lrange $names 1 end] $times $columns]
}

# time derivative
# The ring is measured on dv/dt, which weights the fast ring above the slow settling of the bias nets.
# A damped sine keeps its decay and frequency under any linear filter, so the ratio is unchanged.
proc ringdown::derivative {times values} {
    set result {}
    set last [expr {[llength $times] - 1}]
    for {set i 0} {$i <= $last} {incr i} {
        set before [expr {max($i - 1, 0)}]
        set after [expr {min($i + 1, $last)}]
        lappend result [expr {([lindex $values $after] - [lindex $values $before]) \
                              / ([lindex $times $after] - [lindex $times $before])}]
    }
    return $result
}

# half the peak-to-peak value from start to stop
proc ringdown::amplitude {times values start stop} {
    set low {}
    set high {}
    foreach time $times value $values {
        if {$time < $start} continue
        if {$time > $stop} break
        if {$low eq {} || $value < $low} { set low $value }
        if {$high eq {} || $value > $high} { set high $value }
    }
    if {$low eq {}} { error "no samples from $start to $stop" }
    return [expr {0.5 * ($high - $low)}]
}

# ring frequency from sign changes
# A change counts only when the signal passes from below -threshold to above +threshold or back, so
# the numerical noise of a ring that has died away adds none. Up to seven changes are used.
proc ringdown::frequency {times values start stop threshold} {
    set state 0
    set crossings {}
    set last_time {}
    set last_value {}
    foreach time $times value $values {
        if {$time < $start} continue
        if {$time > $stop || [llength $crossings] >= 7} break
        set side [expr {$value > $threshold ? 1 : ($value < -$threshold ? -1 : 0)}]
        if {$side != 0 && $side != $state} {
            if {$state != 0} {
                # the zero lies between the last sample of the old side and the first of the new one
                set zero [expr {$last_time + ($time - $last_time) * $last_value / ($last_value - $value)}]
                lappend crossings $zero
            }
            set state $side
        }
        if {$side != 0} {
            set last_time $time
            set last_value $value
        }
    }
    if {[llength $crossings] < 3} { error "no ring found from $start to $stop" }
    set span [expr {[lindex $crossings end] - [lindex $crossings 0]}]
    return [expr {([llength $crossings] - 1) / (2.0 * $span)}]
}

# one kick
# The early window holds the first two cycles after the kick has ended and the late window the two
# cycles that follow the chosen number of cycles. Both must fit before the next kick.
proc ringdown::kick {times values start stop cycles floor} {
    set swing [ringdown::amplitude $times $values $start [expr {min($stop, $start + 2e-9)}]]
    if {$swing < 0.5 * $floor} { error "the kick moved the mode by less than $floor V" }
    set slope [ringdown::derivative $times $values]
    set peak [ringdown::amplitude $times $slope $start [expr {min($stop, $start + 1e-9)}]]
    set frequency [ringdown::frequency $times $slope $start [expr {min($stop, $start + 3e-9)}] [expr {1e-4 * $peak}]]
    set period [expr {1.0 / $frequency}]
    set late_stop [expr {$start + ($cycles + 2) * $period}]
    if {$late_stop > $stop} { error "the late window ends after [format %.3g $stop] s" }
    if {$late_stop > [lindex $times end]} { error "the data end before the late window does" }
    set early [ringdown::amplitude $times $slope $start [expr {$start + 2 * $period}]]
    set late [ringdown::amplitude $times $slope [expr {$start + $cycles * $period}] $late_stop]
    return [list [expr {$late / $early}] $frequency]
}

# every kick, in column order, one each spacing from the first
proc ringdown::analyse {path first spacing kick cycles floor} {
    lassign [ringdown::read_table $path] names times columns
    set results {}
    set index 0
    foreach name $names values $columns {
        set onset [expr {$first + $index * $spacing}]
        set start [expr {$onset + $kick}]
        set stop [expr {$onset + $spacing}]
        if {[catch {ringdown::kick $times $values $start $stop $cycles $floor} result]} {
            error "$name: $result"
        }
        lappend results $name {*}$result
        incr index
    }
    return $results
}

# the kick whose ring decays least
proc ringdown::worst {results} {
    if {[llength $results] == 0} { error "no kicks" }
    set worst {}
    foreach {name ratio frequency} $results {
        if {$worst eq {} || $ratio > [lindex $worst 1]} { set worst [list $name $ratio] }
    }
    return $worst
}

proc ringdown::main {arguments} {
    set options [dict create -cycles 10 -floor 1e-3]
    foreach {name value} $arguments { dict set options $name $value }
    foreach name {-data -first -spacing -kick} {
        if {![dict exists $options $name]} { error "missing option $name" }
    }
    set results [ringdown::analyse [dict get $options -data] [dict get $options -first] \
        [dict get $options -spacing] [dict get $options -kick] [dict get $options -cycles] [dict get $options -floor]]
    foreach {name ratio frequency} $results {
        puts [format "decay_%s = %.4g" $name $ratio]
        puts [format "ring_ghz_%s = %.3f" $name [expr {$frequency / 1e9}]]
    }
    puts [format "decay_max = %.4g" [lindex [ringdown::worst $results] 1]]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {ringdown::main $argv} message]} {
        puts stderr "ringdown: $message"
        exit 1
    }
}
