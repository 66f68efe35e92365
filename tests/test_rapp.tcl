package require tcltest
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
source [file join $here .. meas rapp.tcl]

proc points {gain vsat p inputs} {
    set result {}
    foreach x $inputs { lappend result [list $x [rapp::curve $gain $vsat $p $x]] }
    return $result
}

proc near {value expected tolerance} {
    expr {abs($value - $expected) <= $tolerance * abs($expected)}
}

# known curve, as the core block gives it
test curve-at-vsat {at x = vsat / gain the output is vsat / 2^(1 / 2p)} -body {
    near [rapp::curve 4.0 2.0 1.0 0.5] [expr {2.0 / sqrt(2.0)}] 1e-12
} -result 1

test fit-known {a fit of Rapp points gives back the curve's parameters} -body {
    set fit [rapp::fit [points 8.0 3.0 2.5 {0.001 0.2 0.3 0.4 0.5 0.7}]]
    list [near [dict get $fit gain] 8.0 1e-6] [near [dict get $fit vsat] 3.0 1e-3] [near [dict get $fit p] 2.5 1e-3]
} -result {1 1 1}

test fit-factor-two {twice the saturation amplitude is found as such, not as the first} -body {
    set fit [rapp::fit [points 8.0 6.0 2.5 {0.001 0.4 0.6 0.8 1.0 1.4}]]
    near [dict get $fit vsat] 6.0 1e-3
} -result 1

test fit-order {points in reverse order give the same fit} -body {
    set inputs {0.001 0.2 0.3 0.4 0.5 0.7}
    set forward [rapp::fit [points 5.0 1.5 1.2 $inputs]]
    set backward [rapp::fit [lreverse [points 5.0 1.5 1.2 $inputs]]]
    list [near [dict get $backward gain] [dict get $forward gain] 1e-9] \
        [near [dict get $backward vsat] [dict get $forward vsat] 1e-6]
} -result {1 1}

test fit-smooth-against-hard {a smoother curve gives a smaller p} -body {
    set soft [rapp::fit [points 5.0 1.5 0.8 {0.001 0.2 0.3 0.4 0.5 0.7}]]
    set hard [rapp::fit [points 5.0 1.5 4.0 {0.001 0.2 0.3 0.4 0.5 0.7}]]
    expr {[dict get $soft p] < 1.0 && [dict get $hard p] > 3.0}
} -result 1

test fit-too-few {two points are not enough} -body {
    rapp::fit {{0.001 0.008} {0.5 2.0}}
} -returnCodes error -match glob -result {a fit needs*}

test fit-garbled {a point that is not a number fails} -body {
    rapp::fit {{0.001 0.008} {0.5 two} {0.7 2.5}}
} -returnCodes error -match glob -result {*not numeric*}

test fit-negative {a negative output fails} -body {
    rapp::fit {{0.001 0.008} {0.5 -2.0} {0.7 2.5}}
} -returnCodes error -match glob -result {*not positive*}

# expanding curve, as the class-AB driver block gives it
proc expanding_points {gain expand vexp vsat p inputs} {
    set result {}
    foreach x $inputs { lappend result [list $x [rapp::expanding_curve $gain $expand $vexp $vsat $p $x]] }
    return $result
}

test expanding-at-knee {at a linear swing equal to vexp the gain has risen by half the expansion} -body {
    near [rapp::expanding_curve 2.0 0.5 1.0 1e9 2.0 0.5] 1.25 1e-9
} -result 1

test fit-expanding-known {a fit of expanding points gives back the expansion and the saturation amplitude} -body {
    set fit [rapp::fit_expanding [expanding_points 4.0 0.3 1.2 2.5 2.0 {0.001 0.2 0.3 0.4 0.5 0.7 0.9}]]
    list [near [dict get $fit gain] 4.0 1e-4] [near [dict get $fit expand] 0.3 0.02] [near [dict get $fit vsat] 2.5 0.01]
} -result {1 1 1}

test fit-expanding-factor-two {twice the expansion is found as such} -body {
    set fit [rapp::fit_expanding [expanding_points 4.0 0.6 1.2 2.5 2.0 {0.001 0.2 0.3 0.4 0.5 0.7 0.9}]]
    near [dict get $fit expand] 0.6 0.02
} -result 1

test fit-expanding-none {plain Rapp points give next to no expansion and the plain fit's error} -body {
    set fit [rapp::fit_expanding [points 8.0 3.0 2.5 {0.001 0.2 0.3 0.4 0.5 0.7}]]
    expr {[dict get $fit error_db] < 0.01 && [near [dict get $fit vsat] 3.0 0.02]}
} -result 1

# The driver block at ff_cold (signoff sim of bench model at ff_cold, code 39): its gain rises by 1.1 dB and
# then falls 0.9 dB below the small-signal gain. From the plain fit's start alone the search stalled at 0.69 dB.
test fit-expanding-stall {a stage that expands before it compresses is fitted within 0.05 dB} -body {
    set points {}
    foreach pin {-20 0 2 4 6 8 10} y {0.070554310522 0.766135346769 0.997766473111 1.272395865 1.56137151162
        1.81580158188 2.01358180836} {
        lappend points [list [expr {sqrt(0.1 * pow(10.0, $pin / 10.0))}] $y]
    }
    set fit [rapp::fit_expanding $points]
    list [expr {[dict get $fit error_db] < 0.05}] [expr {[dict get $fit expand] > 0.0}]
} -result {1 1}

test fit-expanding-garbled {a point that is not a number fails} -body {
    rapp::fit_expanding {{0.001 0.008} {0.5 x} {0.7 2.5} {0.9 2.7}}
} -returnCodes error -match glob -result {*not numeric*}

# class-AB supply current
test current-known {quiescent current and slope of a known class-AB stage} -body {
    set points {}
    foreach v {0.01 0.5 1.0 2.0} { lappend points [list $v [expr {sqrt(0.05 * 0.05 + pow(0.07 * $v, 2))}]] }
    lassign [rapp::class_ab_current $points] quiescent slope
    list [near $quiescent [expr {sqrt(0.05 * 0.05 + pow(0.07 * 0.01, 2))}] 1e-9] [near $slope 0.07 1e-3]
} -result {1 1}

test current-factor-two {twice the slope is found as such, in either order} -body {
    set points {}
    foreach v {2.0 1.0 0.5 0.0} { lappend points [list $v [expr {sqrt(0.05 * 0.05 + pow(0.14 * $v, 2))}]] }
    lassign [rapp::class_ab_current $points] quiescent slope
    list [near $quiescent 0.05 1e-12] [near $slope 0.14 1e-9]
} -result {1 1}

test current-falling {a current that falls with the swing fails} -body {
    rapp::class_ab_current {{0.0 0.05} {1.0 0.04} {2.0 0.03}}
} -returnCodes error -match glob -result {*does not grow*}

test current-one-point {the small-signal point alone gives no slope} -body {
    rapp::class_ab_current {{0.01 0.05}}
} -returnCodes error -match glob -result {a fit needs at least 2 points*}

test current-negative-swing {a negative swing fails} -body {
    rapp::class_ab_current {{0.0 0.05} {-1.0 0.07}}
} -returnCodes error -match glob -result {*not positive*}

test current-garbled {a point that is not a number fails} -body {
    rapp::class_ab_current {{0.0 0.05} {1.0 lots}}
} -returnCodes error -match glob -result {*not numeric*}

set failed $::tcltest::numTests(Failed)
cleanupTests
if {$failed > 0} { exit 1 }
