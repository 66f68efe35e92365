package require tcltest
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
set cases [file join $here cases]
set script [file join $here .. layout merge.tcl]
set scratch [file join [expr {[info exists ::env(TMPDIR)] ? $::env(TMPDIR) : "/tmp"}] pa_merge_test_[pid]]
file mkdir $scratch

# runs the script, returns {exit-code text-of-output}
proc run_merge {source} {
    global script scratch
    set target [file join $scratch merged.spice]
    file delete $target
    set code [catch {exec tclsh $script $source $target 2>@1} message]
    set text ""
    if {[file exists $target]} {
        set channel [open $target]
        set text [read $channel]
        close $channel
    }
    return [list $code $text $message]
}

proc mos_lines {text} {
    lsearch -all -inline -regexp [split $text "\n"] {^X\S+ .* sg13_hv_[np]mos }
}

# fingers
lassign [run_merge [file join $cases merge_fingers.spice]] code text

test merge-ran "the known case merges without error" -body {set code} -result 0

test merge-groups "equal fingers become one instance, the wider one stays apart" -body {
    lsort [lmap line [mos_lines $text] {lindex [regexp -inline {w=\S+ m=\d+$} $line] 0}]
} -result [lsort [list {w=10u m=1} {w=10u m=1} {w=12u m=5}]]

test merge-swapped "a finger drawn source first joins its group with its junctions swapped" -body {
    set line [lsearch -inline -regexp [mos_lines $text] {w=12u}]
    list [lrange $line 1 4] [regexp {ad=2.28e-12 } $line] [regexp {as=2.73e-12 } $line] [regexp {pd=1.238e-05 } $line]
} -result {{d g s b} 1 1 1}

test merge-order "source and drain are put in name order" -body {
    set line [lsearch -inline -regexp [mos_lines $text] {sg13_hv_pmos}]
    list [lrange $line 1 4] [regexp {ad=3.4e-12 } $line] [regexp {as=1.9e-12 } $line] [regexp {ps=1.038e-05 } $line]
} -result {{a g z b} 1 1 1}

test merge-keeps "capacitors and other devices pass unchanged" -body {
    list [llength [lsearch -all -regexp [split $text "\n"] {^Cw}]] \
        [llength [lsearch -all -regexp [split $text "\n"] {^X6 d s cap_cmim w=60u l=60u$}]]
} -result {2 1}

test merge-total "the merged m add up to the fingers drawn" -body {
    set total 0
    foreach line [mos_lines $text] {
        regexp {m=(\d+)$} $line -> count
        incr total $count
    }
    set total
} -result 7

# an array's edge fingers, with larger junctions, and one finger whose junctions are left to the kit
lassign [run_merge [file join $cases merge_edges.spice]] code text

test merge-edges-ran "the edge case merges without error" -body {set code} -result 0

test merge-edges-join "edge fingers join the inner ones, the finger without junctions stays apart" -body {
    lsort [lmap line [mos_lines $text] {lindex [regexp -inline {m=\d+$} $line] 0}]
} -result [lsort [list m=1 m=5]]

# the drain junction drawn: 3 inner fingers of 2 um2 and 2 edge fingers of 5 um2, 16 um2 in all, and
# the source: 4 of 1 um2 and one of 3 um2, 7 um2 in all; perimeters 3 x 6 + 2 x 10 = 38 um and 5 x 4 = 20 um
test merge-edges-totals "the joined group keeps the total junction area and perimeter drawn" -body {
    set line [lsearch -inline -regexp [mos_lines $text] {m=5$}]
    set totals {}
    foreach parameter {ad as pd ps} scale {1e12 1e12 1e6 1e6} {
        regexp "$parameter=(\\S+)" $line -> value
        lappend totals [format %.4g [expr {5 * $value * $scale}]]
    }
    set totals
} -result {16 7 38 20}

# inputs that must fail
foreach {name file} {missing merge_absent.spice garbled merge_garbled.spice three_nets merge_three_nets.spice no_ends merge_no_ends.spice garbled_junction merge_garbled_junction.spice} {
    test merge-fails-$name "$file is refused" -body {
        lindex [run_merge [file join $cases $file]] 0
    } -result 1
}

file delete -force $scratch
set failed $::tcltest::numTests(Failed)
cleanupTests
if {$failed > 0} { exit 1 }
