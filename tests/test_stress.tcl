package require tcltest
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
set scratch [file join [expr {[info exists ::env(TMPDIR)] ? $::env(TMPDIR) : "/tmp"}] pa_stress_test_[pid]]
file mkdir $scratch
configure -tmpdir $scratch
source [file join $here .. meas stress.tcl]

set frequency 2.45e9
set period [expr {1.0 / $frequency}]
set pi [expr {acos(-1.0)}]

# synthetic transient
# Uneven steps, like ngspice's, to just past 35 cycles. Each column is a script of the phase (angle) and time.
proc write_columns {path columns {cycles 35}} {
    set handle [open $path w]
    puts $handle "time [dict keys $columns]"
    set time 0.0
    set stop [expr {$cycles * $::period}]
    set step_index 0
    while {1} {
        set angle [expr {2.0 * $::pi * $::frequency * $time}]
        set line [format %.12e $time]
        dict for {name script} $columns {
            append line " " [format %.9e [expr $script]]
        }
        puts $handle $line
        if {$time > $stop} break
        set time [expr {$time + $::period / (100.0 + 60.0 * ($step_index % 3))}]
        incr step_index
    }
    close $handle
}

set settled [expr {15 * $period}]
set end [expr {35 * $period}]

test window-edges {rows are interpolated at both ends of the window} -body {
    set rows {{0.0 0.0} {1.0 2.0} {3.0 6.0} {4.0 8.0}}
    stress::window $rows 0.5 3.5
} -result {{0.5 1.0} {1.0 2.0} {3.0 6.0} {3.5 7.0}}

test window-not-covered {a window past the data fails} -body {
    stress::window {{0.0 0.0} {1.0 2.0}} 0.5 1.5
} -returnCodes error -match glob -result {data from 0.0 to 1.0 s do not cover*}

test window-backwards {time that runs backwards fails} -body {
    stress::window {{0.0 0.0} {2.0 2.0} {1.0 1.0} {3.0 0.0}} 0.5 2.5
} -returnCodes error -match glob -result {time runs backwards*}

test peak-known {a sine of 1 V against one of 0.5 V in opposite phase differs by 1.5 V peak} -body {
    set path [makeFile {} peak.txt]
    write_columns $path {a {sin($angle)} b {-0.5 * sin($angle)} c {0.5 * sin($angle)}}
    set rows [stress::window [power::read_table $path {time a b c}] $settled $end]
    list [format %.3f [stress::peak $rows 1 2]] [format %.3f [stress::peak $rows 1 3]] \
        [format %.3f [stress::peak $rows 1 {}]]
} -result {1.500 0.500 1.000}

test peak-window {a spike before the window is not counted, one inside is} -body {
    set path [makeFile {} spike.txt]
    write_columns $path [dict create \
        early "sin(\$angle) + (abs(\$time - 10.25 * $period) < 0.02 * $period ? 5.0 : 0.0)" \
        late "sin(\$angle) + (abs(\$time - 20.25 * $period) < 0.02 * $period ? 5.0 : 0.0)"]
    set rows [stress::window [power::read_table $path {time early late}] $settled $end]
    list [format %.2f [stress::peak $rows 1 {}]] [format %.2f [stress::peak $rows 2 {}]]
} -result {1.00 6.00}

# one device of known terminal voltages
# drain 1.8 + 1.2 sin, gate 0.7 - 0.3 sin, source 0.1 sin, body at ground
set device_columns {d {1.8 + 1.2 * sin($angle)} g {0.7 - 0.3 * sin($angle)} s {0.1 * sin($angle)}}

test device-known {each of the six terminal voltages of a known device} -body {
    set path [makeFile {} device.txt]
    write_columns $path $device_columns
    set rows [stress::window [power::read_table $path {time d g s}] $settled $end]
    set result {}
    dict for {quantity value} [stress::device_peaks $rows {1 2 3 {}}] {
        lappend result $quantity [format %.2f $value]
    }
    set result
} -result {vds 2.90 vgs 1.10 vgd 2.60 vdb 3.00 vsb 0.10 vgb 1.00}

test device-terminals {a device with three terminals fails} -body {
    stress::device_peaks {{0.0 1.0 2.0}} {1 2 {}}
} -returnCodes error -match glob -result {a device needs drain, gate, source and body*}

# two cascodes of unequal swing, 1.2 and 1.4 V on the drain, and one input device
set pair_columns {
    d1 {1.8 + 1.2 * sin($angle)} d2 {1.8 - 1.4 * sin($angle)} g {1.8} m1 {0.4 + 0.2 * sin($angle)}
    m2 {0.4 - 0.25 * sin($angle)} i1 {0.6 + 0.5 * sin($angle)}
}

test groups-both-orders {the larger device of a group is picked and named, in either order} -body {
    set path [makeFile {} pair.txt]
    write_columns $path $pair_columns
    set result {}
    foreach devices [list \
        {{cascode left d1 g m1 0} {cascode right d2 g m2 0} {input left m1 i1 0 0}} \
        {{input left m1 i1 0 0} {cascode right d2 g m2 0} {cascode left d1 g m1 0}}] {
        set groups [stress::groups $path $devices $settled $end]
        lassign [dict get $groups cascode vds] value name
        lassign [dict get $groups cascode vsb] source_value source_name
        lappend result [format "%.2f %s %.2f %s %.2f" $value $name $source_value $source_name \
            [lindex [dict get $groups input vgs] 0]]
    }
    set result
} -result {{2.55 right 0.65 right 1.10} {2.55 right 0.65 right 1.10}}

test groups-print {figures and the device that sets each are printed} -body {
    set path [makeFile {} pair.txt]
    write_columns $path $pair_columns
    stress::print_groups [stress::groups $path {{cascode left d1 g m1 0} {cascode right d2 g m2 0}} $settled $end] load_
} -match regexp -output {^load_cascode_vds_v = 2.550\n# load_cascode_vds at right\n(load_cascode_v[a-z]{2}_v = [0-9.]+\n# load_cascode_v[a-z]{2} at (left|right)\n){5}$}

test groups-missing-column {a net the file lacks fails} -body {
    set path [makeFile {} pair.txt]
    write_columns $path $pair_columns
    stress::groups $path {{cascode left d1 g m9 0}} $settled $end
} -returnCodes error -match glob -result {column m9 missing*}

test groups-short-device {a device with three nets fails} -body {
    set path [makeFile {} pair.txt]
    write_columns $path $pair_columns
    stress::groups $path {{cascode left d1 g m1}} $settled $end
} -returnCodes error -match glob -result {a device needs a group*}

test worst-both-orders {the worst of two runs per group and quantity, labelled, in either order} -body {
    set first {cascode {vds {2.9 {core 1 plus}} vgd {2.1 {core 2 minus}}}}
    set second {cascode {vds {3.4 {core 3 plus}} vgd {1.8 {core 1 plus}}}}
    list [stress::worst [list low $first high $second]] [stress::worst [list high $second low $first]]
} -result [list {cascode {vds {3.4 {core 3 plus, high}} vgd {2.1 {core 2 minus, low}}}} \
    {cascode {vds {3.4 {core 3 plus, high}} vgd {2.1 {core 2 minus, low}}}}]

test worst-unpaired {a label without its peaks fails} -body {
    stress::worst {low}
} -returnCodes error -match glob -result {results must pair*}

test rise-known {a peak that grows from 2.0 to 2.5 V rises by 20%, one that falls alone is negative} -body {
    set low {cascode {vds {2.0 a} vgd {1.0 a}}}
    set high {cascode {vds {2.5 a} vgd {1.0 a}}}
    set falling {cascode {vds {1.6 a} vgd {0.8 a}}}
    list [format %.3f [stress::rise $low $high]] [format %.3f [stress::rise $low $falling]] \
        [format %.3f [stress::rise $high $low]]
} -result {0.200 -0.200 0.000}

test rise-missing {a quantity missing from the second window fails} -body {
    stress::rise {cascode {vds {2.0 a}}} {cascode {vgd {2.0 a}}}
} -returnCodes error -match glob -result {cascode vds missing*}

test margin-both-orders {the least margin to 3 V and where it lies, in either order} -body {
    set result {}
    foreach groups [list \
        {input {vds {1.2 {core 1 plus}} vgs {1.5 {core 2 minus}}} cascode {vds {3.4 {core 3 plus}} vgs {1.9 x}}} \
        {cascode {vds {3.4 {core 3 plus}} vgs {1.9 x}} input {vds {1.2 {core 1 plus}} vgs {1.5 {core 2 minus}}}}] {
        lassign [stress::least_margin $groups 3.0 {vds vgs}] margin where
        lappend result [format "%.2f %s" $margin $where]
    }
    set result
} -result {{-0.40 cascode vds at core 3 plus} {-0.40 cascode vds at core 3 plus}}

test margin-missing {a quantity the peaks lack fails} -body {
    stress::least_margin {input {vds {1.2 a}}} 3.0 {vds vgd}
} -returnCodes error -match glob -result {input has no vgd}

test largest-both-orders {the entry with the largest first element, in either order} -body {
    list [stress::largest {{-44.0 19 low} {-54.4 19 high}}] [stress::largest {{-54.4 19 high} {-44.0 19 low}}]
} -result {{-44.0 19 low} {-44.0 19 low}}

test largest-empty {an empty list fails} -body {
    stress::largest {}
} -returnCodes error -result {nothing to choose from}

# output of known lines
# A carrier of 1 V, harmonics of 0.3 and 0.1 V and a line of 0.02 V (-33.98 dBc) at 1.5 times the carrier,
# which falls on bin 30 of a 20-cycle window.
proc spectrum_of {columns} {
    set path [makeFile {} spectrum.txt]
    write_columns $path $columns
    set rows [power::read_table $path {time out}]
    stress::spectrum $rows 1 $::frequency $::settled 20 101
}

test spectrum-known {the carrier, a harmonic and a line between them come back at their amplitudes} -body {
    set amplitudes [spectrum_of {out {sin($angle + 0.4) + 0.3 * sin(2 * $angle) + 0.1 * cos(3 * $angle)
        + 0.02 * sin(1.5 * $angle + 1.0)}}]
    list [format %.3f [lindex $amplitudes 20]] [format %.3f [lindex $amplitudes 40]] \
        [format %.3f [lindex $amplitudes 60]] [format %.4f [lindex $amplitudes 30]]
} -result {1.000 0.300 0.100 0.0200}

test spur-known {the line at 1.5 times the carrier is -33.98 dBc at bin 30, the harmonics are passed over} -body {
    set amplitudes [spectrum_of {out {sin($angle + 0.4) + 0.3 * sin(2 * $angle) + 0.1 * cos(3 * $angle)
        + 0.02 * sin(1.5 * $angle + 1.0)}}]
    lassign [stress::spur $amplitudes 20] level bin
    format "%.2f %d" $level $bin
} -result {-33.98 30}

test spur-both-orders {the larger of two lines is picked, in either order} -body {
    set result {}
    foreach pair {{0.02 0.005} {0.005 0.02}} {
        lassign $pair first second
        set amplitudes [spectrum_of [list out "sin(\$angle) + $first * sin(1.5 * \$angle) + $second * sin(0.5 * \$angle)"]]
        lassign [stress::spur $amplitudes 20] level bin
        lappend result [format "%.2f %d" $level $bin]
    }
    set result
} -result {{-33.98 30} {-33.98 10}}

test spur-dc {an offset of 0.1 V under a 1 V carrier is -20 dBc at DC} -body {
    lassign [stress::spur [spectrum_of {out {0.1 + sin($angle)}}] 20] level bin
    format "%.2f %d" $level $bin
} -result {-20.00 0}

test spur-clean {uneven steps leave a clean carrier with harmonics below -80 dBc off the harmonics} -body {
    lassign [stress::spur [spectrum_of {out {sin($angle) + 0.5 * sin(3 * $angle + 0.2)}}] 20] level bin
    expr {$level < -80.0}
} -result 1

test spur-main {the line's level and frequency from a file} -body {
    set path [makeFile {} spur.txt]
    write_columns $path {rfout {2.0 * sin($angle) + 0.02 * sin(0.5 * $angle)}}
    lassign [stress::spur_main [list -data $path -column rfout -frequency $frequency]] level line
    format "%.2f %.4f" $level [expr {$line / 1e9}]
} -result {-40.00 1.2250}

test spur-short-spectrum {a spectrum that stops below the carrier fails} -body {
    stress::spur {1.0 0.1 0.2} 20
} -returnCodes error -match glob -result {the spectrum stops below the carrier}

test spur-no-carrier {a spectrum with nothing at the carrier fails} -body {
    stress::spur [lrepeat 41 0.0] 20
} -returnCodes error -match glob -result {no carrier}

test spectrum-one-cycle {a window of one cycle fails} -body {
    stress::spectrum {{0.0 0.0} {1.0 1.0}} 1 $frequency 0.0 1 10
} -returnCodes error -match glob -result {a spectrum needs at least two cycles}

test spur-main-missing-option {the data option is required} -body {
    stress::spur_main [list -column rfout -frequency $frequency]
} -returnCodes error -match glob -result {missing option -data}

test missing-file {a missing file fails} -body {
    stress::groups [file join [temporaryDirectory] none.txt] {{cascode left d1 g m1 0}} $settled $end
} -returnCodes error -match glob -result {no such data file*}

test garbled-file {a garbled row fails} -body {
    stress::spur_main [list -data [file join $here cases stress_garbled.txt] -column rfout -frequency $frequency]
} -returnCodes error -match glob -result {*garbled row*}

test short-file {a run that stopped before the window fails} -body {
    set path [makeFile {} short.txt]
    write_columns $path $pair_columns 30
    stress::groups $path {{cascode left d1 g m1 0}} $settled $end
} -returnCodes error -match glob -result {*do not cover*}

set failed $::tcltest::numTests(Failed)
cleanupTests
file delete -force $scratch
if {$failed > 0} { exit 1 }
