# Rapp AM-AM curve and its fit, for the model's parameters

namespace eval rapp {}

proc rapp::curve {gain vsat p x} {
    set linear [expr {$gain * $x}]
    return [expr {$linear / pow(1.0 + pow($linear / $vsat, 2.0 * $p), 1.0 / (2.0 * $p))}]
}

# Points {x y} of a fit: at least minimum pairs of finite numbers, y above zero and x above zero, or at
# least zero where the input may be zero.
proc rapp::check_points {points minimum {zero_input 0}} {
    if {[llength $points] < $minimum} { error "a fit needs at least $minimum points, got [llength $points]" }
    foreach point $points {
        if {[llength $point] != 2} { error "a point is not an input and output pair: $point" }
        lassign $point x y
        if {![string is double -strict $x] || ![string is double -strict $y]} { error "a point is not numeric: $point" }
        set low_input [expr {$zero_input ? $x < 0.0 : !($x > 0.0)}]
        if {$low_input || !($y > 0.0) || $x == Inf || $y == Inf} { error "a point is not positive and finite: $point" }
    }
}

# Root-mean-square error in dB of the curve over the points.
proc rapp::error_db {gain vsat p points} {
    set sum 0.0
    foreach point $points {
        lassign $point x y
        set difference [expr {20.0 * log10([rapp::curve $gain $vsat $p $x] / $y)}]
        set sum [expr {$sum + $difference * $difference}]
    }
    return [expr {sqrt($sum / [llength $points])}]
}

# golden-section search of a function of one variable over [low, high]
proc rapp::golden {function low high steps} {
    set ratio [expr {(sqrt(5.0) - 1.0) / 2.0}]
    set a $low
    set b $high
    set c [expr {$b - $ratio * ($b - $a)}]
    set d [expr {$a + $ratio * ($b - $a)}]
    set fc [{*}$function $c]
    set fd [{*}$function $d]
    for {set step 0} {$step < $steps} {incr step} {
        if {$fc < $fd} {
            set b $d
            set d $c
            set fd $fc
            set c [expr {$b - $ratio * ($b - $a)}]
            set fc [{*}$function $c]
        } else {
            set a $c
            set c $d
            set fc $fd
            set d [expr {$a + $ratio * ($b - $a)}]
            set fd [{*}$function $d]
        }
    }
    return [expr {($a + $b) / 2.0}]
}

proc rapp::best_vsat {gain p points log_low log_high} {
    set log_vsat [rapp::golden [list apply {{gain p points log_vsat} {
        rapp::error_db $gain [expr {exp($log_vsat)}] $p $points
    }} $gain $p $points] $log_low $log_high 60]
    return [expr {exp($log_vsat)}]
}

# Fit of the points {x y}, in any order. The gain is the lowest input's ratio, which must be a small-signal
# point, and the saturation amplitude and smoothness are found by least squares in dB over the others.
# Returns a dict of gain, vsat, p and the fit's rms error in dB.
proc rapp::fit {points} {
    rapp::check_points $points 3
    set points [lsort -real -index 0 $points]
    lassign [lindex $points 0] x0 y0
    set gain [expr {$y0 / $x0}]
    set large [lrange $points 1 end]

    set top 0.0
    foreach point $large { set top [expr {max($top, [lindex $point 1])}] }
    set log_low [expr {log($top / 4.0)}]
    set log_high [expr {log($top * 100.0)}]

    # coarse scan of the smoothness, then a golden search around the best
    set best_p 0
    set best_error Inf
    for {set index 0} {$index <= 40} {incr index} {
        set p [expr {0.3 * pow(20.0 / 0.3, $index / 40.0)}]
        set vsat [rapp::best_vsat $gain $p $large $log_low $log_high]
        set error [rapp::error_db $gain $vsat $p $large]
        if {$error < $best_error} {
            set best_error $error
            set best_p $p
        }
    }
    set step [expr {pow(20.0 / 0.3, 1.0 / 40.0)}]
    set log_p [rapp::golden [list apply {{gain points log_low log_high log_p} {
        set p [expr {exp($log_p)}]
        rapp::error_db $gain [rapp::best_vsat $gain $p $points $log_low $log_high] $p $points
    }} $gain $large $log_low $log_high] [expr {log($best_p / $step)}] [expr {log($best_p * $step)}] 40]
    set p [expr {exp($log_p)}]
    set vsat [rapp::best_vsat $gain $p $large $log_low $log_high]
    return [dict create gain $gain vsat $vsat p $p error_db [rapp::error_db $gain $vsat $p $large]]
}

# Rapp's curve behind a gain that rises with the swing, as a class-AB stage's does before it compresses
proc rapp::expanding_curve {gain expand vexp vsat p x} {
    set linear [expr {$gain * $x}]
    set expanded [expr {$linear * (1.0 + $expand * $linear * $linear / ($linear * $linear + $vexp * $vexp))}]
    return [rapp::curve 1.0 $vsat $p $expanded]
}

proc rapp::expanding_error_db {gain expand vexp vsat p points} {
    set sum 0.0
    foreach point $points {
        lassign $point x y
        set difference [expr {20.0 * log10([rapp::expanding_curve $gain $expand $vexp $vsat $p $x] / $y)}]
        set sum [expr {$sum + $difference * $difference}]
    }
    return [expr {sqrt($sum / [llength $points])}]
}

# Fit of the points {x y} with the expanding curve. The gain is the lowest input's ratio, and the expansion,
# its knee, the saturation amplitude and the smoothness are found by a pattern search in their logarithms
# from a few starts. Each expansion and knee starts twice: from the plain Rapp fit's saturation and smoothness,
# and from the top input's linear output with a smoothness of 1, because a stage that expands by a dB before
# it compresses gives a plain fit with no knee, from which the search can stall far from the best curve. An
# expansion below 1e-6 counts as none. Returns a dict as rapp::fit does, with expand and vexp added.
proc rapp::fit_expanding {points} {
    rapp::check_points $points 3
    set points [lsort -real -index 0 $points]
    lassign [lindex $points 0] x0 y0
    set gain [expr {$y0 / $x0}]
    set large [lrange $points 1 end]
    set plain [rapp::fit $points]
    set top [expr {$gain * [lindex $points end 0]}]

    set floor [expr {log(1e-6)}]
    set best {}
    set best_error Inf
    set shapes [list [list [dict get $plain vsat] [dict get $plain p]] [list $top 1.0]]
    foreach expand {0.05 0.3 1.0 3.0} {
        foreach knee {0.3 1.0 3.0} {
            foreach shape $shapes {
                lassign $shape vsat_start p_start
                set q [list [expr {log($expand)}] [expr {log($knee * $top)}] [expr {log($vsat_start)}] \
                    [expr {log($p_start)}]]
                set error [rapp::expanding_q_error $gain $q $large]
                set step 0.5
                for {set round 0} {$round < 4000 && $step > 1e-5} {incr round} {
                    set improved 0
                    for {set index 0} {$index < 4} {incr index} {
                        foreach sign {1 -1} {
                            set trial $q
                            lset trial $index [expr {[lindex $q $index] + $sign * $step}]
                            if {[lindex $trial 0] < $floor} { lset trial 0 $floor }
                            set trial_error [rapp::expanding_q_error $gain $trial $large]
                            if {$trial_error < $error} {
                                set q $trial
                                set error $trial_error
                                set improved 1
                            }
                        }
                    }
                    if {!$improved} { set step [expr {$step / 2.0}] }
                }
                if {$error < $best_error} {
                    set best_error $error
                    set best $q
                }
            }
        }
    }
    lassign $best log_expand log_vexp log_vsat log_p
    set expand [expr {$log_expand <= $floor ? 0.0 : exp($log_expand)}]
    return [dict create gain $gain expand $expand vexp [expr {exp($log_vexp)}] vsat [expr {exp($log_vsat)}] \
        p [expr {exp($log_p)}] error_db $best_error]
}

proc rapp::expanding_q_error {gain q points} {
    lassign $q log_expand log_vexp log_vsat log_p
    if {$log_p > log(50.0) || $log_p < log(0.1)} { return Inf }
    rapp::expanding_error_db $gain [expr {exp($log_expand)}] [expr {exp($log_vexp)}] [expr {exp($log_vsat)}] \
        [expr {exp($log_p)}] $points
}

# Supply current of a class-AB stage, i = sqrt(iq^2 + (k v)^2), through the points {v i} in any order. The
# quiescent current is the lowest swing's, which must be a small-signal point, and k is the least-squares
# fit of i^2 - iq^2 = k^2 v^2 over the others. Returns {iq k}.
proc rapp::class_ab_current {points} {
    rapp::check_points $points 2 1
    set points [lsort -real -index 0 $points]
    set quiescent [lindex $points 0 1]
    set numerator 0.0
    set denominator 0.0
    foreach point [lrange $points 1 end] {
        lassign $point v i
        set numerator [expr {$numerator + $v * $v * ($i * $i - $quiescent * $quiescent)}]
        set denominator [expr {$denominator + pow($v, 4)}]
    }
    if {$denominator == 0.0} { error "a current fit needs a point with some swing" }
    if {$numerator <= 0.0} { error "the current does not grow with the swing" }
    return [list $quiescent [expr {sqrt($numerator / $denominator)}]]
}
