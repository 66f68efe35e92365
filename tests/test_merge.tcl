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
    list [lrange $line 1 4] [regexp {ad=2.28p} $line] [regexp {as=2.73p} $line] [regexp {pd=12.38u} $line]
} -result {{d g s b} 1 1 1}

test merge-order "source and drain are put in name order" -body {
    set line [lsearch -inline -regexp [mos_lines $text] {sg13_hv_pmos}]
    list [lrange $line 1 4] [regexp {ad=3.4p} $line] [regexp {as=1.9p} $line] [regexp {ps=10.38u} $line]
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

# inputs that must fail
foreach {name file} {missing merge_absent.spice garbled merge_garbled.spice three_nets merge_three_nets.spice no_ends merge_no_ends.spice} {
    test merge-fails-$name "$file is refused" -body {
        lindex [run_merge [file join $cases $file]] 0
    } -result 1
}

file delete -force $scratch
set failed $::tcltest::numTests(Failed)
cleanupTests
if {$failed > 0} { exit 1 }
