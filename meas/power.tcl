#!/usr/bin/env tclsh
# Power, gain, P1dB and PAE from a stepped-drive transient written by ngspice's wrdata

namespace eval power {}

# table reading
# The file has a header of vector names (wr_vecnames) and one time column (wr_singlescale).
proc power::read_table {path columns} {
    if {![file exists $path]} { error "no such data file: $path" }
    set handle [open $path r]
    set header [gets $handle]
    set names [string tolower [regexp -all -inline {\S+} $header]]
    set index {}
    foreach column $columns {
        set position [lsearch -exact $names [string tolower $column]]
        if {$position < 0} { close $handle; error "column $column missing from $path" }
        lappend index $position
    }
    set rows {}
    set width [llength $names]
    while {[gets $handle line] >= 0} {
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] == 0} continue
        if {[llength $fields] != $width} { close $handle; error "garbled row in $path: $line" }
        set row {}
        foreach position $index {
            set value [lindex $fields $position]
            if {![string is double -strict $value]} { close $handle; error "not a number in $path: $value" }
            lappend row $value
        }
        lappend rows $row
    }
    close $handle
    if {[llength $rows] < 3} { error "too few rows in $path" }
    return $rows
}

# single-bin DFT
# Trapezoidal integration over a window of whole cycles, so the uneven time steps of a transient are handled.
proc power::fundamental {rows column frequency start stop} {
    if {$stop <= $start} { error "empty window $start to $stop" }
    set pi [expr {acos(-1.0)}]
    set in_phase 0.0
    set quadrature 0.0
    set previous {}
    set covered 0.0
    foreach row $rows {
        set time [lindex $row 0]
        if {$time < $start || $time > $stop} { set previous {}; continue }
        set value [lindex $row $column]
        set angle [expr {2.0 * $pi * $frequency * $time}]
        set c [expr {$value * cos($angle)}]
        set s [expr {$value * sin($angle)}]
        if {$previous ne {}} {
            lassign $previous last_time last_c last_s
            set step [expr {$time - $last_time}]
            set in_phase [expr {$in_phase + 0.5 * $step * ($c + $last_c)}]
            set quadrature [expr {$quadrature + 0.5 * $step * ($s + $last_s)}]
            set covered [expr {$covered + $step}]
        }
        set previous [list $time $c $s]
    }
    set span [expr {$stop - $start}]
    if {$covered < 0.98 * $span} { error "data cover [format %.3g $covered] s of a [format %.3g $span] s window" }
    return [expr {2.0 / $covered * hypot($in_phase, $quadrature)}]
}

proc power::mean {rows column start stop} {
    set sum 0.0
    set covered 0.0
    set previous {}
    foreach row $rows {
        set time [lindex $row 0]
        if {$time < $start || $time > $stop} { set previous {}; continue }
        set value [lindex $row $column]
        if {$previous ne {}} {
            lassign $previous last_time last_value
            set step [expr {$time - $last_time}]
            set sum [expr {$sum + 0.5 * $step * ($value + $last_value)}]
            set covered [expr {$covered + $step}]
        }
        set previous [list $time $value]
    }
    if {$covered <= 0} { error "no data between $start and $stop" }
    return [expr {$sum / $covered}]
}

proc power::dbm {amplitude resistance} {
    if {$amplitude <= 0} { error "no signal" }
    return [expr {10.0 * log10($amplitude * $amplitude / (2.0 * $resistance) / 1e-3)}]
}

# settling check
# The larger relative difference between the first and last ten measured cycles, of the output amplitude
# and of the mean supply current.
proc power::settling_error {rows output_column supply_column frequency start cycles} {
    set period [expr {1.0 / $frequency}]
    set first_stop [expr {$start + 10 * $period}]
    set last_start [expr {$start + ($cycles - 10) * $period}]
    set last_stop [expr {$start + $cycles * $period}]
    set worst 0.0
    set pairs [list \
        [power::fundamental $rows $output_column $frequency $start $first_stop] \
        [power::fundamental $rows $output_column $frequency $last_start $last_stop] \
        [power::mean $rows $supply_column $start $first_stop] \
        [power::mean $rows $supply_column $last_start $last_stop]]
    foreach {first last} $pairs {
        set error [expr {abs($last - $first) / max(abs($first), abs($last))}]
        if {$error > $worst} { set worst $error }
    }
    return $worst
}

# 1 dB compression point
# levels: {pin_dbm pout_dbm} pairs in any order; the lowest drive is the small-signal level. The point is
# interpolated in input power between the two neighbouring large levels whose compression spans 1 dB.
proc power::p1db {levels} {
    if {[llength $levels] < 3} { error "need a small-signal level and at least two large ones" }
    set sorted [lsort -real -index 0 $levels]
    lassign [lindex $sorted 0] small_in small_out
    set gain [expr {$small_out - $small_in}]
    set previous {}
    foreach level [lrange $sorted 1 end] {
        lassign $level pin pout
        set compression [expr {$gain - ($pout - $pin)}]
        if {$previous ne {}} {
            lassign $previous last_in last_out last_compression
            if {$last_compression < 1.0 && $compression >= 1.0} {
                set share [expr {(1.0 - $last_compression) / ($compression - $last_compression)}]
                set pin_1db [expr {$last_in + $share * ($pin - $last_in)}]
                set pout_1db [expr {$last_out + $share * ($pout - $last_out)}]
                return [list $pin_1db $pout_1db $gain]
            }
        }
        set previous [list $pin $pout $compression]
    }
    error "the 1 dB point does not fall between two of the large levels"
}

proc power::interpolate {levels pin column} {
    set sorted [lsort -real -index 0 $levels]
    for {set i 1} {$i < [llength $sorted]} {incr i} {
        set low [lindex $sorted [expr {$i - 1}]]
        set high [lindex $sorted $i]
        if {$pin >= [lindex $low 0] && $pin <= [lindex $high 0]} {
            set share [expr {($pin - [lindex $low 0]) / ([lindex $high 0] - [lindex $low 0])}]
            return [expr {[lindex $low $column] + $share * ([lindex $high $column] - [lindex $low $column])}]
        }
    }
    error "input power $pin dBm lies outside the levels"
}

# levels of one stepped-drive run
# Each level runs settle cycles and then measure cycles; the supply current column is the total into the die.
# Returns {pin pout current} per level and the worst settling error.
proc power::levels {path pins frequency settle measure load} {
    set rows [power::read_table $path {time out idd}]
    set period [expr {1.0 / $frequency}]
    set levels {}
    set worst_settling 0.0
    set start_of_level 0.0
    foreach pin $pins {
        set start [expr {$start_of_level + $settle * $period}]
        set stop [expr {$start + $measure * $period}]
        set amplitude [power::fundamental $rows 1 $frequency $start $stop]
        set current [power::mean $rows 2 $start $stop]
        set pout [power::dbm $amplitude $load]
        set settling [power::settling_error $rows 1 2 $frequency $start $measure]
        if {$settling > $worst_settling} { set worst_settling $settling }
        lappend levels [list $pin $pout $current]
        set start_of_level $stop
    }
    return [list $levels $worst_settling]
}

# level shift
# Decibels to move the large levels by so that the 1 dB point falls between two of them: 0 when it already
# does, one level step down when the lowest is past 1 dB, and one step up when the highest is short of it.
proc power::level_shift {levels} {
    if {[llength $levels] < 3} { error "need a small-signal level and at least two large ones" }
    set sorted [lsort -real -index 0 $levels]
    lassign [lindex $sorted 0] small_in small_out
    set gain [expr {$small_out - $small_in}]
    lassign [lindex $sorted 1] low_in low_out
    lassign [lindex $sorted 2] next_in
    lassign [lindex $sorted end] high_in high_out
    set step [expr {$next_in - $low_in}]
    if {$step <= 0} { error "two large levels at the same power" }
    if {$gain - ($low_out - $low_in) >= 1.0} { return [expr {-$step}] }
    if {$gain - ($high_out - $high_in) < 1.0} { return $step }
    return 0
}

# power-added efficiency in percent, from input and output power in dBm and the supply current in A
proc power::pae {pin pout vdd current} {
    expr {100.0 * (pow(10.0, $pout / 10.0) - pow(10.0, $pin / 10.0)) * 1e-3 / ($vdd * $current)}
}

# whole analysis of one stepped-drive run
proc power::analyse {path pins frequency settle measure vdd load} {
    lassign [power::levels $path $pins $frequency $settle $measure $load] levels worst_settling
    lassign [power::p1db $levels] pin_1db pout_1db gain
    set current_1db [power::interpolate $levels $pin_1db 2]
    set pae [power::pae $pin_1db $pout_1db $vdd $current_1db]
    return [dict create levels $levels gain $gain pin_1db $pin_1db pout_1db $pout_1db \
                current_1db $current_1db pae $pae settling $worst_settling]
}

# supply ring after a drive step
# The die's supply voltage is averaged over each RF cycle, and each cycle's mean is compared with the mean
# of the level's last ten cycles. Returns, per level, the largest deviation over the settling cycles (the
# step) and over the measured cycles (what is left of the ring when the measurement starts).
proc power::supply_ring {path pins frequency settle measure} {
    set rows [power::read_table $path {time vdie}]
    set period [expr {1.0 / $frequency}]
    set result {}
    set start_of_level 0.0
    foreach pin $pins {
        set stop [expr {$start_of_level + ($settle + $measure) * $period}]
        set final [power::mean $rows 1 [expr {$stop - 10 * $period}] $stop]
        set step 0.0
        set residual 0.0
        for {set cycle 0} {$cycle < $settle + $measure} {incr cycle} {
            set from [expr {$start_of_level + $cycle * $period}]
            set deviation [expr {abs([power::mean $rows 1 $from [expr {$from + $period}]] - $final)}]
            if {$cycle < $settle} {
                if {$deviation > $step} { set step $deviation }
            } elseif {$deviation > $residual} {
                set residual $deviation
            }
        }
        lappend result [list $pin $step $residual]
        set start_of_level $stop
    }
    return $result
}

# The worst level after the first, whose start is the supply's own power-up.
proc power::supply_ring_main {arguments} {
    set options [dict create -settle 15 -measure 25]
    foreach {name value} $arguments { dict set options $name $value }
    foreach name {-data -pins -frequency} {
        if {![dict exists $options $name]} { error "missing option $name" }
    }
    set levels [power::supply_ring [dict get $options -data] [dict get $options -pins] \
        [dict get $options -frequency] [dict get $options -settle] [dict get $options -measure]]
    set step 0.0
    set residual 0.0
    foreach level [lrange $levels 1 end] {
        lassign $level pin level_step level_residual
        if {$level_step > $step} { set step $level_step }
        if {$level_residual > $residual} { set residual $level_residual }
    }
    # A drive step moves a real die's supply by millivolts, so less than 10 uV means a wrong column or node.
    if {$step < 1e-5} { error "the supply did not move at any drive step" }
    puts [format "supply_step_mv = %.2f" [expr {1e3 * $step}]]
    puts [format "supply_ring_left_mv = %.3f" [expr {1e3 * $residual}]]
    puts [format "supply_ring_decay = %.4f" [expr {$residual / $step}]]
}

# gain of each stage of the chain
# stages: {name input_column output_column} triples over the columns of a data file written by the deck. Each
# stage's voltage gain is taken from the fundamentals over a level's measured cycles, so a stage that
# compresses shows a falling gain from the small-signal level up.
proc power::stages {path pins frequency settle measure stages} {
    set columns {time}
    foreach stage $stages {
        if {[llength $stage] != 3} { error "a stage needs a name, an input and an output: $stage" }
        lassign $stage name input output
        foreach column [list $input $output] {
            if {[lsearch -exact $columns $column] < 0} { lappend columns $column }
        }
    }
    set rows [power::read_table $path $columns]
    set period [expr {1.0 / $frequency}]
    set result {}
    set start_of_level 0.0
    foreach pin $pins {
        set start [expr {$start_of_level + $settle * $period}]
        set stop [expr {$start + $measure * $period}]
        set gains {}
        foreach stage $stages {
            lassign $stage name input output
            set in [power::fundamental $rows [lsearch -exact $columns $input] $frequency $start $stop]
            set out [power::fundamental $rows [lsearch -exact $columns $output] $frequency $start $stop]
            if {$in <= 0} { error "no signal at the input of stage $name" }
            if {$out <= 0} { error "no signal at the output of stage $name" }
            lappend gains $name [expr {20.0 * log10($out / $in)}]
        }
        lappend result [list $pin $gains]
        set start_of_level $stop
    }
    return $result
}

# The first level is the small-signal one: its gains are printed, and each other level's change from them.
proc power::stages_main {arguments} {
    set options [dict create -settle 15 -measure 25]
    foreach {name value} $arguments { dict set options $name $value }
    foreach name {-data -pins -frequency -stages} {
        if {![dict exists $options $name]} { error "missing option $name" }
    }
    set levels [power::stages [dict get $options -data] [dict get $options -pins] [dict get $options -frequency] \
        [dict get $options -settle] [dict get $options -measure] [dict get $options -stages]]
    set small [lindex $levels 0 1]
    dict for {name gain} $small { puts [format "stage_%s_db = %.3f" $name $gain] }
    set index 2
    foreach level [lrange $levels 1 end] {
        dict for {name gain} [lindex $level 1] {
            puts [format "stage_%s_change%d_db = %.3f" $name $index [expr {$gain - [dict get $small $name]}]]
        }
        incr index
    }
}

proc power::main {arguments} {
    set options [dict create -settle 15 -measure 25 -load 50.0 -limit 0.005]
    foreach {name value} $arguments { dict set options $name $value }
    foreach name {-data -pins -frequency -vdd} {
        if {![dict exists $options $name]} { error "missing option $name" }
    }
    set result [power::analyse [dict get $options -data] [dict get $options -pins] \
        [dict get $options -frequency] [dict get $options -settle] [dict get $options -measure] \
        [dict get $options -vdd] [dict get $options -load]]
    set index 1
    foreach level [dict get $result levels] {
        lassign $level pin pout current
        puts [format "pout_level%d_dbm = %.3f" $index $pout]
        puts [format "idd_level%d_ma = %.2f" $index [expr {1e3 * $current}]]
        incr index
    }
    puts [format "gain_db = %.3f" [dict get $result gain]]
    puts [format "pin_1db_dbm = %.3f" [dict get $result pin_1db]]
    puts [format "p1db_dbm = %.3f" [dict get $result pout_1db]]
    puts [format "idd_p1db_ma = %.2f" [expr {1e3 * [dict get $result current_1db]}]]
    puts [format "pae_pct = %.2f" [dict get $result pae]]
    puts [format "settling_pct = %.3f" [expr {100.0 * [dict get $result settling]}]]
    if {[dict get $result settling] > [dict get $options -limit]} {
        error "a level had not settled: first and last ten cycles differ by [format %.2f [expr {100.0 * [dict get $result settling]}]]%"
    }
}

# transducer gain of one window: output power in the load over the source's available power
proc power::gain {path frequency start cycles load source} {
    set rows [power::read_table $path {time out emf}]
    set stop [expr {$start + $cycles / $frequency}]
    set output [power::fundamental $rows 1 $frequency $start $stop]
    set drive [power::fundamental $rows 2 $frequency $start $stop]
    return [expr {[power::dbm $output $load] - [power::dbm $drive [expr {4.0 * $source}]]}]
}

proc power::gain_main {arguments} {
    set options [dict create -cycles 25 -load 50.0 -source 50.0]
    foreach {name value} $arguments { dict set options $name $value }
    foreach name {-data -frequency -start} {
        if {![dict exists $options $name]} { error "missing option $name" }
    }
    set gain [power::gain [dict get $options -data] [dict get $options -frequency] [dict get $options -start] \
        [dict get $options -cycles] [dict get $options -load] [dict get $options -source]]
    puts [format "gain_db = %.3f" $gain]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[lindex $argv 0] eq "gain"} {
        set command power::gain_main
        set argv [lrange $argv 1 end]
    } else {
        set command power::main
    }
    if {[catch {$command $argv} message]} {
        puts stderr "power: $message"
        exit 1
    }
}
