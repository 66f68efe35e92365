package require tcltest
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
set scratch [file join [expr {[info exists ::env(TMPDIR)] ? $::env(TMPDIR) : "/tmp"}] pa_power_test_[pid]]
file mkdir $scratch
configure -tmpdir $scratch
source [file join $here .. meas power.tcl]

# synthetic transient
# Uneven steps, like ngspice's, with an output of the given amplitude per level and a constant supply current.
proc write_levels {path frequency amplitudes current {second_harmonic 0.0}} {
    set handle [open $path w]
    puts $handle " time out idd"
    set pi [expr {acos(-1.0)}]
    set period [expr {1.0 / $frequency}]
    set time 0.0
    set level_length [expr {40 * $period}]
    set stop [expr {[llength $amplitudes] * $level_length}]
    set step_index 0
    while {$time <= $stop} {
        set level [expr {min(int($time / $level_length), [llength $amplitudes] - 1)}]
        set amplitude [lindex $amplitudes $level]
        set angle [expr {2.0 * $pi * $frequency * $time + 0.7}]
        set out [expr {$amplitude * sin($angle) + $second_harmonic * sin(2.0 * $angle)}]
        puts $handle [format "%.12e %.9e %.9e" $time $out $current]
        set time [expr {$time + $period / (60.0 + 40.0 * ($step_index % 3))}]
        incr step_index
    }
    close $handle
}

proc amplitude_for {dbm} { return [expr {sqrt(2.0 * 50.0 * 1e-3 * pow(10.0, $dbm / 10.0))}] }

set frequency 2.45e9
set data [file join [temporaryDirectory] power_levels.txt]
# pin -20, 4, 6, 8 dBm; gain 20 dB with 0, 0.5, 1.5 and 2.5 dB of compression
set pins {-20 4 6 8}
set outs {0.0 23.5 24.5 25.5}
set amplitudes {}
foreach pin $pins out $outs {
    if {$out == 0.0} { set out [expr {$pin + 20.0}] }
    lappend amplitudes [amplitude_for $out]
}
write_levels $data $frequency $amplitudes 0.3 0.2

test fundamental-known {a sine's amplitude comes back, with a second harmonic beside it} -body {
    set rows [power::read_table $data {time out idd}]
    set period [expr {1.0 / $frequency}]
    set amplitude [power::fundamental $rows 1 $frequency [expr {15 * $period}] [expr {40 * $period}]]
    expr {abs($amplitude / [lindex $amplitudes 0] - 1.0) < 0.002}
} -result 1

test dbm-known {one volt peak in 50 ohm is 10 dBm} -body {
    format %.4f [power::dbm 1.0 50.0]
} -result 10.0000

test p1db-known {interpolated between the second and third levels} -body {
    set levels {{-20 0.0} {4 23.5} {6 24.5} {8 25.5}}
    lassign [power::p1db $levels] pin pout gain
    format "%.3f %.3f %.3f" $pin $pout $gain
} -result {5.000 24.000 20.000}

test p1db-any-order {the levels may come in either order} -body {
    set levels {{8 25.5} {6 24.5} {4 23.5} {-20 0.0}}
    lassign [power::p1db $levels] pin pout
    format "%.3f %.3f" $pin $pout
} -result {5.000 24.000}

test p1db-expansion {gain expansion is not compression} -body {
    power::p1db {{-20 0.0} {4 24.5} {6 26.5} {8 28.5}}
} -returnCodes error -match glob -result {*does not fall between*}

test p1db-outside {a 1 dB point beyond the levels fails} -body {
    power::p1db {{-20 0.0} {4 23.9} {6 25.8} {8 27.6}}
} -returnCodes error -match glob -result {*does not fall between*}

test shift-bracketed {a 1 dB point between two large levels needs no shift} -body {
    power::level_shift {{-20 0.0} {4 23.5} {6 24.5} {8 25.5}}
} -result 0

test shift-down {the lowest large level already 1.2 dB down: one 2 dB step down} -body {
    power::level_shift {{-20 0.0} {4 22.8} {6 24.0} {8 25.0}}
} -result -2

test shift-up {the highest large level only 0.8 dB down: one 2 dB step up} -body {
    power::level_shift {{-20 0.0} {4 23.9} {6 25.5} {8 27.2}}
} -result 2

test shift-any-order {the levels may come in either order} -body {
    list [power::level_shift {{8 25.0} {6 24.0} {4 22.8} {-20 0.0}}] \
         [power::level_shift {{8 27.2} {-20 0.0} {4 23.9} {6 25.5}}]
} -result {-2 2}

test shift-too-few {a run with one large level fails} -body {
    power::level_shift {{-20 0.0} {4 23.5}}
} -returnCodes error -match glob -result {need a small-signal level*}

test shift-equal-levels {two large levels at one power fail} -body {
    power::level_shift {{-20 0.0} {4 23.5} {4 23.5} {8 25.5}}
} -returnCodes error -match glob -result {two large levels*}

test settling-both-orders {the larger of the two windows' differences, whichever grew} -body {
    set path [makeFile {} settle.txt]
    set results {}
    foreach pair {{1.0 1.01} {1.01 1.0}} {
        set handle [open $path w]
        puts $handle "time out idd"
        set period [expr {1.0 / $frequency}]
        for {set i 0} {$i <= 25 * 200} {incr i} {
            set time [expr {$i * $period / 200.0}]
            set amplitude [expr {$time < 15 * $period ? [lindex $pair 0] : [lindex $pair 1]}]
            puts $handle [format "%.12e %.9e %.9e" $time [expr {$amplitude * cos(2.0 * acos(-1.0) * $frequency * $time)}] 0.2]
        }
        close $handle
        set rows [power::read_table $path {time out idd}]
        lappend results [format %.4f [power::settling_error $rows 1 2 $frequency 0.0 25]]
    }
    set results
} -result {0.0099 0.0099}

test analyse-known {gain, P1dB and PAE of a synthetic run} -body {
    set result [power::analyse $data $pins $frequency 15 25 1.8 50.0]
    # (251.2 mW - 3.16 mW) / (1.8 V * 0.3 A) = 45.93 %
    list [format "%.2f %.2f %.2f" [dict get $result gain] [dict get $result pin_1db] [dict get $result pout_1db]] \
        [expr {abs([dict get $result pae] - 45.93) < 0.1}]
} -result {{20.00 5.00 24.00} 1}

test gain-known {transducer gain: 0.5 V peak in 50 ohm from a 0.1 V source EMF behind 50 ohm is 20 dB} -body {
    set path [makeFile {} gain.txt]
    set handle [open $path w]
    puts $handle "time out emf"
    set period [expr {1.0 / $frequency}]
    for {set i 0} {$i <= 40 * 150} {incr i} {
        set time [expr {$i * $period / 150.0}]
        set angle [expr {2.0 * acos(-1.0) * $frequency * $time}]
        puts $handle [format "%.12e %.9e %.9e" $time [expr {-0.5 * sin($angle + 0.3)}] [expr {0.1 * sin($angle)}]]
    }
    close $handle
    format %.3f [power::gain $path $frequency [expr {15 * $period}] 25 50.0 50.0]
} -result 20.000

test gain-swapped {output and drive swapped: 0.1 V in 50 ohm against 0.625 mW available is -7.96 dB} -body {
    set path [makeFile {} swapped.txt]
    set handle [open $path w]
    puts $handle "time emf out"
    set period [expr {1.0 / $frequency}]
    for {set i 0} {$i <= 40 * 150} {incr i} {
        set time [expr {$i * $period / 150.0}]
        set angle [expr {2.0 * acos(-1.0) * $frequency * $time}]
        puts $handle [format "%.12e %.9e %.9e" $time [expr {-0.5 * sin($angle + 0.3)}] [expr {0.1 * sin($angle)}]]
    }
    close $handle
    format %.3f [power::gain $path $frequency [expr {15 * $period}] 25 50.0 50.0]
} -result -7.959

# two-port chain of known stage gains
# Four levels of 40 cycles: the first stage gains 6.02 dB (a factor of 2) and the second loses 6.02 dB at
# the small-signal level and 7.02 dB at the others.
proc write_chain {path} {
    set handle [open $path w]
    puts $handle "time emf middle out"
    set period [expr {1.0 / $::frequency}]
    for {set i 0} {$i <= 160 * 120} {incr i} {
        set time [expr {$i * $period / 120.0}]
        set angle [expr {2.0 * acos(-1.0) * $::frequency * $time}]
        set compressed [expr {$time < 40 * $period ? 1.0 : pow(10.0, -1.0 / 20.0)}]
        set middle [expr {2.0 * 0.1 * sin($angle + 0.4)}]
        puts $handle [format "%.12e %.9e %.9e %.9e" $time [expr {0.1 * sin($angle)}] $middle \
            [expr {-0.5 * $compressed * $middle}]]
    }
    close $handle
}

test stages-known {a factor of 2 up, then a factor of 2 down that compresses by 1 dB} -body {
    set path [makeFile {} chain.txt]
    write_chain $path
    set result {}
    foreach level [power::stages $path {-20 4 6 8} $frequency 15 25 {{first emf middle} {second middle out}}] {
        lassign $level pin gains
        lappend result [format "%.2f %.2f" [dict get $gains first] [dict get $gains second]]
    }
    set result
} -result {{6.02 -6.02} {6.02 -7.02} {6.02 -7.02} {6.02 -7.02}}

test stages-swapped {input and output swapped give the opposite sign} -body {
    set path [makeFile {} chain.txt]
    write_chain $path
    set level [lindex [power::stages $path {-20 4} $frequency 15 25 {{first middle emf}}] 0]
    format %.2f [dict get [lindex $level 1] first]
} -result -6.02

test stages-main-changes {the small-signal gains and each level's change are printed} -body {
    set path [makeFile {} chain.txt]
    write_chain $path
    power::stages_main [list -data $path -pins {-20 4 6 8} -frequency $frequency \
        -stages {{first emf middle} {second middle out}}]
} -match regexp -output {^stage_first_db = 6.021\nstage_second_db = -6.021\n(stage_first_change[234]_db = -?0.00[01]\nstage_second_change[234]_db = -1.000\n){3}$}

test stages-missing-column {a stage on a column the file lacks fails} -body {
    set path [makeFile {} chain.txt]
    write_chain $path
    power::stages $path {-20 4} $frequency 15 25 {{first emf gate}}
} -returnCodes error -match glob -result {column gate missing*}

test stages-no-input {a stage with no signal at its input fails} -body {
    set path [makeFile {} quiet.txt]
    set handle [open $path w]
    puts $handle "time emf out"
    set period [expr {1.0 / $frequency}]
    for {set i 0} {$i <= 40 * 100} {incr i} {
        set time [expr {$i * $period / 100.0}]
        puts $handle [format "%.12e %.9e %.9e" $time 0.0 [expr {sin(2.0 * acos(-1.0) * $frequency * $time)}]]
    }
    close $handle
    power::stages $path {-20} $frequency 15 25 {{first emf out}}
} -returnCodes error -match glob -result {no signal at the input*}

# supply of known steps
# Three levels of 40 cycles at 1.8 V. At each drive step the cycle means sit low by the given step for the
# first three cycles, and by the given residual at cycle 20 (in the measured window).
proc write_supply {path steps residuals} {
    set handle [open $path w]
    puts $handle "time vdie"
    set period [expr {1.0 / $::frequency}]
    for {set i 0} {$i < 120 * 50} {incr i} {
        set time [expr {($i + 0.5) * $period / 50.0}]
        set level [expr {int($time / (40 * $period))}]
        set cycle [expr {int($time / $period) - 40 * $level}]
        set value 1.8
        if {$level > 0 && $cycle < 3} { set value [expr {1.8 - [lindex $steps $level]}] }
        if {$level > 0 && $cycle == 20} { set value [expr {1.8 - [lindex $residuals $level]}] }
        puts $handle [format "%.12e %.9e" $time [expr {$value + 0.01 * sin(2.0 * acos(-1.0) * $::frequency * $time)}]]
    }
    close $handle
}

test supply-ring-known {a 50 mV step that leaves 2 mV in the measured window} -body {
    set path [makeFile {} supply.txt]
    write_supply $path {0 0.05 0.02} {0 0.002 0.001}
    power::supply_ring_main [list -data $path -pins {-20 4 6} -frequency $frequency]
} -output "supply_step_mv = 50.00\nsupply_ring_left_mv = 2.000\nsupply_ring_decay = 0.0400\n"

test supply-ring-both-orders {the worst level is found whichever level it is} -body {
    set path [makeFile {} supply.txt]
    write_supply $path {0 0.02 0.05} {0 0.001 0.002}
    power::supply_ring_main [list -data $path -pins {-20 4 6} -frequency $frequency]
} -output "supply_step_mv = 50.00\nsupply_ring_left_mv = 2.000\nsupply_ring_decay = 0.0400\n"

test supply-ring-still {a supply that never moves fails} -body {
    set path [makeFile {} supply.txt]
    write_supply $path {0 0 0} {0 0 0}
    power::supply_ring_main [list -data $path -pins {-20 4 6} -frequency $frequency]
} -returnCodes error -match glob -result {the supply did not move*}

test supply-ring-missing-column {a file without the supply column fails} -body {
    power::supply_ring $data {-20 4 6 8} $frequency 15 25
} -returnCodes error -match glob -result {column vdie missing*}

test missing-file {a missing file fails} -body {
    power::read_table [file join [temporaryDirectory] none.txt] {time out idd}
} -returnCodes error -match glob -result {no such data file*}

test garbled-file {a garbled row fails} -body {
    power::read_table [file join $here cases power_garbled.txt] {time out idd}
} -returnCodes error -match glob -result {*garbled row*}

test missing-column {a missing column fails} -body {
    power::read_table $data {time out ivdd}
} -returnCodes error -match glob -result {column ivdd missing*}

test short-window {a window the data do not cover fails} -body {
    set rows [power::read_table $data {time out idd}]
    power::fundamental $rows 1 $frequency 1e-7 2e-7
} -returnCodes error -match glob -result {data cover*}

set failed $::tcltest::numTests(Failed)
cleanupTests
file delete -force $scratch
if {$failed > 0} { exit 1 }
