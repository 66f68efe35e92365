#!/usr/bin/env tclsh
# Peak terminal voltages of device groups and the output's spurious lines, from a transient written by wrdata

namespace eval stress {}
source [file join [file dirname [file normalize [info script]]] power.tcl]

# window of rows
# The rows from start to stop, with a row interpolated at each end that falls between two samples.
proc stress::window {rows start stop} {
    if {$stop <= $start} { error "empty window $start to $stop" }
    if {[lindex $rows 0 0] > $start || [lindex $rows end 0] < $stop} {
        error "data from [lindex $rows 0 0] to [lindex $rows end 0] s do not cover $start to $stop s"
    }
    set result {}
    set previous {}
    foreach row $rows {
        set time [lindex $row 0]
        if {$previous ne {}} {
            set last_time [lindex $previous 0]
            if {$time < $last_time} { error "time runs backwards at $time s" }
            foreach edge [list $start $stop] {
                if {$last_time < $edge && $time > $edge} { lappend result [stress::between $previous $row $edge] }
            }
        }
        if {$time >= $start && $time <= $stop} { lappend result $row }
        if {$time >= $stop} break
        set previous $row
    }
    return $result
}

proc stress::between {first second time} {
    set share [expr {($time - [lindex $first 0]) / ([lindex $second 0] - [lindex $first 0])}]
    set row [list $time]
    foreach a [lrange $first 1 end] b [lrange $second 1 end] {
        lappend row [expr {$a + $share * ($b - $a)}]
    }
    return $row
}

# largest difference
# Columns are indices into a row; an empty index is ground.
proc stress::peak {rows first second} {
    if {[llength $rows] == 0} { error "no rows to search" }
    set largest 0.0
    foreach row $rows {
        set a [expr {$first eq {} ? 0.0 : [lindex $row $first]}]
        set b [expr {$second eq {} ? 0.0 : [lindex $row $second]}]
        set difference [expr {abs($a - $b)}]
        if {$difference > $largest} { set largest $difference }
    }
    return $largest
}

set stress::quantities {vds vgs vgd vdb vsb vgb}

# peaks of one device, terminals {drain gate source body} as column indices
proc stress::device_peaks {rows terminals} {
    if {[llength $terminals] != 4} { error "a device needs drain, gate, source and body: $terminals" }
    lassign $terminals drain gate source body
    dict create \
        vds [stress::peak $rows $drain $source] vgs [stress::peak $rows $gate $source] \
        vgd [stress::peak $rows $gate $drain] vdb [stress::peak $rows $drain $body] \
        vsb [stress::peak $rows $source $body] vgb [stress::peak $rows $gate $body]
}

# worst of each group
# devices: {group name drain gate source body} with the nets as the file's column names, or 0 for ground.
# Returns, per group and quantity, the largest peak and the device that has it.
proc stress::groups {path devices start stop} {
    set columns {time}
    foreach device $devices {
        if {[llength $device] != 6} { error "a device needs a group, a name and four nets: $device" }
        foreach net [lrange $device 2 5] {
            if {$net ne "0" && [lsearch -exact $columns $net] < 0} { lappend columns $net }
        }
    }
    set rows [stress::window [power::read_table $path $columns] $start $stop]
    set result [dict create]
    foreach device $devices {
        set terminals {}
        foreach net [lrange $device 2 5] {
            lappend terminals [expr {$net eq "0" ? {} : [lsearch -exact $columns $net]}]
        }
        lassign $device group name
        dict for {quantity value} [stress::device_peaks $rows $terminals] {
            if {![dict exists $result $group $quantity] || $value > [lindex [dict get $result $group $quantity] 0]} {
                dict set result $group $quantity [list $value $name]
            }
        }
    }
    return $result
}

# worst over several runs
# results: label and group peaks per run, as stress::groups returns them. The device's name takes the label.
proc stress::worst {results} {
    if {[llength $results] == 0 || [llength $results] % 2} { error "results must pair a label with its peaks" }
    set worst [dict create]
    foreach {label groups} $results {
        dict for {group quantities} $groups {
            dict for {quantity entry} $quantities {
                lassign $entry value name
                if {![dict exists $worst $group $quantity] || $value > [lindex [dict get $worst $group $quantity] 0]} {
                    dict set worst $group $quantity [list $value "$name, $label"]
                }
            }
        }
    }
    return $worst
}

# Largest relative rise of any peak from one window to the next, negative when every peak fell.
proc stress::rise {first second} {
    set largest {}
    dict for {group quantities} $first {
        dict for {quantity entry} $quantities {
            if {![dict exists $second $group $quantity]} { error "$group $quantity missing from the second window" }
            set a [lindex $entry 0]
            set b [lindex [dict get $second $group $quantity] 0]
            set change [expr {($b - $a) / max($a, $b, 1e-3)}]
            if {$largest eq {} || $change > $largest} { set largest $change }
        }
    }
    if {$largest eq {}} { error "no peaks to compare" }
    return $largest
}

# least margin to a bound over the given quantities, with the group, quantity and device that set it
proc stress::least_margin {groups bound quantities} {
    set least {}
    dict for {group entries} $groups {
        foreach quantity $quantities {
            if {![dict exists $entries $quantity]} { error "$group has no $quantity" }
            lassign [dict get $entries $quantity] value name
            set margin [expr {$bound - $value}]
            if {$least eq {} || $margin < [lindex $least 0]} { set least [list $margin "$group $quantity at $name"] }
        }
    }
    if {$least eq {}} { error "no peaks to bound" }
    return $least
}

# the entry whose first element is largest
proc stress::largest {entries} {
    if {[llength $entries] == 0} { error "nothing to choose from" }
    set best [lindex $entries 0]
    foreach entry [lrange $entries 1 end] {
        if {[lindex $entry 0] > [lindex $best 0]} { set best $entry }
    }
    return $best
}

# spectrum of one column
# Each segment between samples is taken as a straight line and integrated exactly against the bin's
# complex exponential, so uneven steps neither leak the carrier nor need resampling. The window is whole
# carrier cycles, so every harmonic falls on a bin. Returns the peak amplitude of bins 0 to count - 1,
# spaced 1 / window apart.
proc stress::spectrum {rows column frequency start cycles count} {
    if {$cycles < 2} { error "a spectrum needs at least two cycles" }
    set span [expr {$cycles / $frequency}]
    set rows [stress::window $rows $start [expr {$start + $span}]]
    set pi [expr {acos(-1.0)}]
    set amplitudes {}
    for {set bin 0} {$bin < $count} {incr bin} {
        set omega [expr {2.0 * $pi * $bin / $span}]
        set real 0.0
        set imaginary 0.0
        set previous {}
        foreach row $rows {
            set time [lindex $row 0]
            set value [lindex $row $column]
            if {$previous ne {}} {
                lassign $previous last_time last_value
                set step [expr {$time - $last_time}]
                set middle [expr {0.5 * ($value + $last_value)}]
                set slope [expr {0.5 * ($value - $last_value)}]
                set phase [expr {$omega * 0.5 * ($time + $last_time)}]
                set theta [expr {0.5 * $omega * $step}]
                # Below 1e-4 the closed forms cancel to noise, so their series are taken.
                if {$theta < 1e-4} {
                    set even [expr {1.0 - $theta * $theta / 6.0}]
                    set odd [expr {$theta / 3.0}]
                } else {
                    set even [expr {sin($theta) / $theta}]
                    set odd [expr {(sin($theta) - $theta * cos($theta)) / ($theta * $theta)}]
                }
                set real [expr {$real + $step * ($middle * $even * cos($phase) - $slope * $odd * sin($phase))}]
                set imaginary [expr {$imaginary - $step * ($middle * $even * sin($phase) + $slope * $odd * cos($phase))}]
            }
            set previous [list $time $value]
        }
        set scale [expr {$bin == 0 ? 1.0 / $span : 2.0 / $span}]
        lappend amplitudes [expr {$scale * hypot($real, $imaginary)}]
    }
    return $amplitudes
}

# largest line off the harmonics
# amplitudes: bins 0 up, with the carrier at bin cycles. Every bin that is not a whole multiple of the
# carrier's, DC included, is a spurious line. Returns its level in dBc and its bin.
proc stress::spur {amplitudes cycles} {
    if {[llength $amplitudes] <= $cycles} { error "the spectrum stops below the carrier" }
    set carrier [lindex $amplitudes $cycles]
    if {$carrier <= 0.0} { error "no carrier" }
    set worst -1.0
    set worst_bin {}
    for {set bin 0} {$bin < [llength $amplitudes]} {incr bin} {
        if {$bin > 0 && $bin % $cycles == 0} continue
        set amplitude [lindex $amplitudes $bin]
        if {$amplitude > $worst} {
            set worst $amplitude
            set worst_bin $bin
        }
    }
    if {$worst_bin eq {}} { error "no bin off the harmonics" }
    if {$worst <= 0.0} { error "every bin off the harmonics is exactly zero" }
    return [list [expr {20.0 * log10($worst / $carrier)}] $worst_bin]
}

# printed figures of one run
# Per group and quantity, name_quantity_v, with the device that has it on a line of its own.
proc stress::print_groups {result {prefix {}}} {
    dict for {group quantities} $result {
        foreach quantity $stress::quantities {
            lassign [dict get $quantities $quantity] value name
            puts [format "%s%s_%s_v = %.3f" $prefix $group $quantity $value]
            puts "# $prefix${group}_$quantity at $name"
        }
    }
}

proc stress::spur_main {arguments} {
    set options [dict create -settle 15 -measure 20 -harmonics 5]
    foreach {name value} $arguments { dict set options $name $value }
    foreach name {-data -column -frequency} {
        if {![dict exists $options $name]} { error "missing option $name" }
    }
    set frequency [dict get $options -frequency]
    set cycles [dict get $options -measure]
    set rows [power::read_table [dict get $options -data] [list time [dict get $options -column]]]
    set start [expr {[dict get $options -settle] / $frequency}]
    set amplitudes [stress::spectrum $rows 1 $frequency $start $cycles \
        [expr {[dict get $options -harmonics] * $cycles + 1}]]
    lassign [stress::spur $amplitudes $cycles] level bin
    return [list $level [expr {$bin * $frequency / $cycles}]]
}
