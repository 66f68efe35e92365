package require tcltest
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
source [file join $here .. meas ringdown.tcl]
set scratch [file join [expr {[info exists ::env(TMPDIR)] ? $::env(TMPDIR) : "/tmp"}] pa_ringdown_test_[pid]]
file mkdir $scratch
configure -tmpdir $scratch

# kick timing of the bench
set first 2e-9
set spacing 10e-9
set kick 0.12e-9
set pi [expr {acos(-1.0)}]

proc close_to {value want tolerance} { expr {abs($value / $want - 1.0) < $tolerance} }

# synthetic ring-down
# One column for each {amplitude frequency q} in kick order. Each mode rests at an offset, and after its
# kick rings as a damped sine on top of a slow exponential settling, like a bias net's. A negative q grows.
# The steps are 5 ps with a shorter one now and then, like ngspice's at a breakpoint.
proc write_rings {name modes {stop {}}} {
    global first spacing kick pi
    if {$stop eq {}} { set stop [expr {$first + [llength $modes] * $spacing}] }
    set path [makeFile {} $name]
    set handle [open $path w]
    set header time
    for {set i 0} {$i < [llength $modes]} {incr i} { append header " mode$i" }
    puts $handle $header
    set time 0.0
    set step_index 0
    while {$time <= $stop} {
        set row [format %.12e $time]
        set index 0
        foreach mode $modes {
            lassign $mode amplitude frequency q
            set value [expr {0.9 + 0.1 * $index}]
            set start [expr {$first + $index * $spacing + $kick}]
            if {$time >= $start} {
                set age [expr {$time - $start}]
                set rate [expr {$pi * $frequency / $q}]
                set value [expr {$value + $amplitude * exp(-$rate * $age) * sin(2.0 * $pi * $frequency * $age) \
                                 + 0.3 * $amplitude * (1.0 - exp(-$age / 3e-9))}]
            }
            append row [format " %.12e" $value]
            incr index
        }
        puts $handle $row
        set time [expr {$time + ($step_index % 7 == 3 ? 1.5e-12 : 5e-12)}]
        incr step_index
    }
    close $handle
    return $path
}

proc analyse {path {cycles 10}} {
    global first spacing kick
    ringdown::analyse $path $first $spacing $kick $cycles 1e-3
}

# After ten cycles a mode of quality factor Q keeps exp(-10 pi / Q) of its amplitude.
test known-decay {Q 20 at 3.5 GHz: ratio 0.2079 after ten cycles} -body {
    lassign [analyse [write_rings q20.txt {{0.2 3.5e9 20}}]] name ratio frequency
    list $name [close_to $ratio 0.2079 0.03] [close_to $frequency 3.5e9 0.01]
} -result {mode0 1 1}

test double-damping {Q 10: ratio 0.0432, which the Q 20 tolerance tells apart} -body {
    lassign [analyse [write_rings q10.txt {{0.2 3.5e9 10}}]] name ratio frequency
    list [close_to $ratio 0.0432 0.03] [close_to $frequency 3.5e9 0.01]
} -result {1 1}

test double-frequency {a ring at 7 GHz reads 7 GHz, and Q 20 still gives 0.2079} -body {
    lassign [analyse [write_rings f7.txt {{0.2 7e9 20}}]] name ratio frequency
    list [close_to $ratio 0.2079 0.03] [close_to $frequency 7e9 0.01]
} -result {1 1}

test inverted-kick {a kick of the other sign gives the same ratio and frequency} -body {
    lassign [analyse [write_rings inverted.txt {{-0.2 3.5e9 20}}]] name ratio frequency
    list [close_to $ratio 0.2079 0.03] [close_to $frequency 3.5e9 0.01]
} -result {1 1}

test growing {a growing ring (Q -20) gives 4.81, above any bound below 1} -body {
    lassign [analyse [write_rings growing.txt {{0.01 3.5e9 -20}}]] name ratio frequency
    close_to $ratio 4.81 0.03
} -result 1

test undamped {an undamped ring gives 1} -body {
    lassign [analyse [write_rings undamped.txt {{0.05 3.5e9 1e9}}]] name ratio
    close_to $ratio 1.0 0.03
} -result 1

test worst-both-orders {the worst of Q 20 and Q 40 is 0.4559 whichever comes first} -body {
    set results {}
    foreach {name modes} {ascending {{0.2 3.5e9 20} {0.2 3.5e9 40}} descending {{0.2 3.5e9 40} {0.2 3.5e9 20}}} {
        lassign [ringdown::worst [analyse [write_rings $name.txt $modes]]] worst ratio
        lappend results $worst [close_to $ratio 0.4559 0.03]
    }
    set results
} -result {mode1 1 mode0 1}

test printed {the bench's figures as signoff reads them} -body {
    set path [write_rings printed.txt {{0.2 3.5e9 20} {0.1 5e9 40}}]
    set output [exec tclsh [file join $::here .. meas ringdown.tcl] -data $path -first $first -spacing $spacing \
        -kick $kick]
    regexp {decay_mode0 = (\S+)} $output -> first_ratio
    regexp {ring_ghz_mode1 = (\S+)} $output -> second_ghz
    regexp {decay_max = (\S+)} $output -> worst
    list [close_to $first_ratio 0.2079 0.03] [close_to $second_ghz 5.0 0.01] [close_to $worst 0.4559 0.03]
} -result {1 1 1}

test flat {a mode that the kick did not move fails} -body {
    analyse [write_rings flat.txt {{0.2 3.5e9 20} {0.0 3.5e9 20}}]
} -returnCodes error -match glob -result {mode1: the kick moved the mode by less than*}

test short-data {data that end before the late window fail} -body {
    analyse [write_rings short.txt {{0.2 3.5e9 20}} 4e-9]
} -returnCodes error -match glob -result {mode0: the data end before*}

test slow-ring {a ring too slow for ten cycles before the next kick fails} -body {
    analyse [write_rings slow.txt {{0.2 0.5e9 20}}]
} -returnCodes error -match glob -result {mode0: *}

test missing-file {a missing file fails} -body {
    ringdown::read_table [file join [temporaryDirectory] none.txt]
} -returnCodes error -match glob -result {no such data file*}

test garbled-row {a row with a value missing fails} -body {
    ringdown::read_table [file join $here cases ringdown_garbled.txt]
} -returnCodes error -match glob -result {garbled row*}

test no-header {a file without its header fails} -body {
    ringdown::read_table [file join $here cases ringdown_no_header.txt]
} -returnCodes error -match glob -result {no header*}

test not-a-number {a nan in the data fails} -body {
    ringdown::read_table [file join $here cases ringdown_nan.txt]
} -returnCodes error -match glob -result {not a number*}

test script-fails {the script exits non-zero on a missing file} -body {
    catch {exec tclsh [file join $::here .. meas ringdown.tcl] -data [file join [temporaryDirectory] none.txt] \
        -first $first -spacing $spacing -kick $kick}
} -result 1

set failed $::tcltest::numTests(Failed)
cleanupTests
file delete -force $scratch
if {$failed > 0} { exit 1 }
