#!/usr/bin/env tclsh
# Gain, ripple and the stability factor mu from two-port S-parameters written by ngspice's wrdata

namespace eval sparam {}

# complex numbers as {real imaginary}
proc sparam::multiply {a b} {
    lassign $a ar ai
    lassign $b br bi
    return [list [expr {$ar * $br - $ai * $bi}] [expr {$ar * $bi + $ai * $br}]]
}
proc sparam::subtract {a b} { return [list [expr {[lindex $a 0] - [lindex $b 0]}] [expr {[lindex $a 1] - [lindex $b 1]}]] }
proc sparam::conjugate {a} { return [list [lindex $a 0] [expr {-[lindex $a 1]}]] }
proc sparam::magnitude {a} { return [expr {hypot([lindex $a 0], [lindex $a 1])}] }

# Edwards-Sinsky stability factor of the output port; above 1 means unconditionally stable
proc sparam::mu {s11 s21 s12 s22} {
    set delta [sparam::subtract [sparam::multiply $s11 $s22] [sparam::multiply $s12 $s21]]
    set denominator [expr {[sparam::magnitude [sparam::subtract $s22 [sparam::multiply $delta [sparam::conjugate $s11]]]] \
                           + [sparam::magnitude [sparam::multiply $s12 $s21]]}]
    if {$denominator == 0} { error "mu undefined: no transmission and a matched output" }
    return [expr {(1.0 - pow([sparam::magnitude $s11], 2)) / $denominator}]
}

# table reading
# Columns: frequency, then real and imaginary parts of S11, S21, S12 and S22.
proc sparam::read_table {path} {
    if {![file exists $path]} { error "no such data file: $path" }
    set handle [open $path r]
    set rows {}
    while {[gets $handle line] >= 0} {
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] == 0} continue
        if {[llength $rows] == 0 && ![string is double -strict [lindex $fields 0]]} continue
        if {[llength $fields] != 9} { close $handle; error "garbled row in $path: $line" }
        foreach value $fields {
            if {![string is double -strict $value]} { close $handle; error "not a number in $path: $value" }
        }
        lassign $fields frequency a b c d e f g h
        lappend rows [list $frequency [list $a $b] [list $c $d] [list $e $f] [list $g $h]]
    }
    close $handle
    if {[llength $rows] < 2} { error "too few rows in $path" }
    return $rows
}

# figures over the bands
proc sparam::analyse {rows band_low band_high mu_low mu_high} {
    set gain_min {}
    set gain_max {}
    set mu_min {}
    set mu_frequency {}
    set in_band 0
    set in_mu 0
    foreach row $rows {
        lassign $row frequency s11 s21 s12 s22
        if {$frequency >= $band_low && $frequency <= $band_high} {
            set gain [expr {20.0 * log10([sparam::magnitude $s21])}]
            if {$gain_min eq {} || $gain < $gain_min} { set gain_min $gain }
            if {$gain_max eq {} || $gain > $gain_max} { set gain_max $gain }
            incr in_band
        }
        if {$frequency >= $mu_low && $frequency <= $mu_high} {
            set value [sparam::mu $s11 $s21 $s12 $s22]
            if {$mu_min eq {} || $value < $mu_min} { set mu_min $value; set mu_frequency $frequency }
            incr in_mu
        }
    }
    if {$in_band < 2} { error "fewer than two points in the gain band" }
    if {$in_mu < 2} { error "fewer than two points in the stability band" }
    return [dict create gain_min $gain_min ripple [expr {$gain_max - $gain_min}] mu_min $mu_min mu_frequency $mu_frequency]
}

proc sparam::main {arguments} {
    set options [dict create -band {2.4e9 2.48e9} -stability {1e9 7.5e9}]
    foreach {name value} $arguments { dict set options $name $value }
    if {![dict exists $options -data]} { error "missing option -data" }
    set result [sparam::analyse [sparam::read_table [dict get $options -data]] \
        {*}[dict get $options -band] {*}[dict get $options -stability]]
    puts [format "gain_min_db = %.3f" [dict get $result gain_min]]
    puts [format "gain_ripple_db = %.3f" [dict get $result ripple]]
    puts [format "mu_min = %.4f" [dict get $result mu_min]]
    puts [format "mu_min_frequency_ghz = %.3f" [expr {[dict get $result mu_frequency] / 1e9}]]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {sparam::main $argv} message]} {
        puts stderr "sparam: $message"
        exit 1
    }
}
