#!/usr/bin/env tclsh
# Trim search at 27 C on the corner's process, passives and supply, with the tester's capacitance on IREF
# stepped (bench trim runs it with 10 pF)

set here [file dirname [file normalize [info script]]]
source [file join $here deck.tcl]

# capacitance from the IREF pin to ground, in pF; 0 leaves the pin with the 100 kohm source alone
set capacitances {0 10 30 100 300 1000}

proc main {} {
    global capacitances
    set reference {}
    set spread 0.0
    foreach capacitance $capacitances {
        if {$capacitance == 0} {
            set line "* no capacitance on IREF"
        } else {
            set line "Cref iref 0 ${capacitance}p"
        }
        set figures [deck::run trim_${capacitance}pf "Trim search with ${capacitance} pF on IREF" [deck::header 27] \
            [deck::body benches/trim.sp [list {^Cref iref 0 \S+$} $line]]]
        set code [deck::figure $figures code]
        set error [deck::figure $figures iq_error_pct]
        puts [format "code_%spf = %d" $capacitance [expr {int($code)}]]
        puts [format "iq_error_pct_%spf = %.3f" $capacitance $error]
        puts [format "fail_%spf = %d" $capacitance [expr {int([deck::figure $figures fail])}]]
        if {$reference eq {}} { set reference $error }
        set spread [expr {max($spread, abs($error - $reference))}]
        puts [format "iq_change_pct_%spf = %.3f" $capacitance [expr {$error - $reference}]]
    }
    puts [format "iq_change_max_pct = %.3f" $spread]
    puts [format "cpu_s = %.1f" $deck::cpu_seconds]
}

if {[catch main message]} {
    puts stderr "iref_pin bench: $message"
    exit 1
}
