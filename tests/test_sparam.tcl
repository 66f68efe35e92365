package require tcltest
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
source [file join $here .. meas sparam.tcl]
set scratch [file join [expr {[info exists ::env(TMPDIR)] ? $::env(TMPDIR) : "/tmp"}] pa_sparam_test_[pid]]
file mkdir $scratch
configure -tmpdir $scratch

proc close_to {value want {tolerance 1e-4}} { expr {abs($value - $want) < $tolerance} }

test mu-attenuator {a matched 6 dB attenuator has mu = 4} -body {
    close_to [sparam::mu {0 0} {0.5 0} {0.5 0} {0 0}] 4.0
} -result 1

test mu-unilateral {a unilateral two-port has mu = 1 / |S22|} -body {
    close_to [sparam::mu {0.5 0} {3 0} {0 0} {0.5 0}] 2.0
} -result 1

test mu-conjugate {complex case, against a hand calculation with the conjugate of S11} -body {
    list [close_to [sparam::mu {0 0.3} {2 0} {0.1 0} {0.4 0}] 1.59954] \
         [close_to [sparam::mu {0 0.3} {3 1} {0.05 -0.02} {0.4 -0.2}] 1.51678]
} -result {1 1}

test mu-negative-resistance {an input reflection above 1 gives mu below zero} -body {
    expr {[sparam::mu {1.2 0} {3 0} {0 0} {0.5 0}] < 0}
} -result 1

proc write_table {path rows} {
    set handle [open $path w]
    puts $handle "frequency s11r s11i s21r s21i s12r s12i s22r s22i"
    foreach row $rows { puts $handle $row }
    close $handle
}

# gain 20 dB and 19 dB in band, and a weak spot of mu at 5 GHz; rows in both orders
set rows {
    {1.0e9  0.1 0 1 0 0.01 0 0.1 0}
    {2.40e9 0.1 0 10 0 0.01 0 0.1 0}
    {2.44e9 0.1 0 8.9125 0 0.01 0 0.1 0}
    {2.48e9 0.1 0 10 0 0.01 0 0.1 0}
    {5.0e9  0.1 0 3 0 0.1 0 0.6 0}
    {7.5e9  0.1 0 1 0 0.01 0 0.1 0}
    {9.0e9  0.9 0 5 0 0.5 0 0.9 0}
}

test analyse-known {least gain, ripple and least mu, in either row order} -body {
    set results {}
    foreach order [list $rows [lreverse $rows]] {
        set path [makeFile {} sparam_rows.txt]
        write_table $path $order
        set result [sparam::analyse [sparam::read_table $path] 2.4e9 2.48e9 1e9 7.5e9]
        lappend results [format "%.2f %.2f %.3f %.1f" [dict get $result gain_min] [dict get $result ripple] \
            [dict get $result mu_min] [expr {[dict get $result mu_frequency] / 1e9}]]
    }
    set results
} -result {{19.00 1.00 1.071 5.0} {19.00 1.00 1.071 5.0}}

test missing-file {a missing file fails} -body {
    sparam::read_table [file join $scratch none.txt]
} -returnCodes error -match glob -result {no such data file*}

test garbled-file {a short row fails} -body {
    set path [makeFile "frequency a\n2.4e9 0.1 0 10 0 0.01 0 0.1\n2.5e9 0.1 0 10 0 0.01 0 0.1 0\n" garbled.txt]
    sparam::read_table $path
} -returnCodes error -match glob -result {garbled row*}

test empty-band {no points in the band fails} -body {
    set path [makeFile {} band.txt]
    write_table $path {{1.0e9 0.1 0 1 0 0.01 0 0.1 0} {7.5e9 0.1 0 1 0 0.01 0 0.1 0}}
    sparam::analyse [sparam::read_table $path] 2.4e9 2.48e9 1e9 7.5e9
} -returnCodes error -match glob -result {fewer than two points in the gain band}

set failed $::tcltest::numTests(Failed)
cleanupTests
file delete -force $scratch
if {$failed > 0} { exit 1 }
