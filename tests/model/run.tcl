# Known-answer and error cases of pa_model and its sweep. Usage: tclsh tests/model/run.tcl ?BUILD_DIR?

set root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
set build [expr {$argc > 0 ? [file normalize [lindex $argv 0]] : [file join $root build model]}]
set cases [file join $root tests cases]
set bench [file join $build pa_model_tb.vvp]
set sweep [file join $build pa_model_sweep.vvp]

set passed 0
set failed {}

proc report {name ok {reason {}}} {
    global passed failed
    if {$ok} {
        incr passed
        puts "pass  $name"
    } else {
        lappend failed $name
        puts "FAIL  $name: $reason"
    }
}

# Run vvp and return {status output}. A vvp that cannot start gives status -1.
proc run_vvp {image args} {
    if {![file exists $image]} { return [list -1 "no image $image"] }
    set status 0
    if {[catch {exec vvp -n $image {*}$args 2>@1} output options]} {
        set code [dict get $options -errorcode]
        set status [expr {[lindex $code 0] eq "CHILDSTATUS" ? [lindex $code 2] : -1}]
    }
    return [list $status $output]
}

proc params {file {corner tt}} {
    global cases
    list +pa_model_params=[file join $cases $file] +pa_model_corner=$corner
}

# known answers of the model, without and with the driver's gain expansion
foreach file {model_params.txt model_params_reordered.txt} {
    foreach {corner checks} {tt 16 expand 26} {
        lassign [run_vvp $bench {*}[params $file $corner]] status output
        set ok [expr {$status == 0 && [regexp "pa_model_tb: $checks checks, 0 failures" $output]}]
        report "bench on $file, $corner" $ok "exit $status\n$output"
    }
}

# Sweep one table and compare each printed line with {pin pout gain current}, to the 1e-4 that its four
# decimals allow.
proc check_sweep {name file levels expected} {
    global sweep
    lassign [run_vvp $sweep {*}[params $file] +levels=$levels] status output
    set lines [regexp -all -inline -line {^model_level .*$} $output]
    set ok [expr {$status == 0 && [llength $lines] == [llength $expected]}]
    set reason "exit $status\n$output"
    foreach line $lines want $expected {
        if {!$ok} break
        if {![regexp {^model_level pin_dbm=(\S+) pout_dbm=(\S+) gain_db=(\S+) idd_ma=(\S+)$} $line -> \
                  pin pout gain current]} {
            set ok 0
            set reason "garbled line: $line"
            break
        }
        foreach got [list $pin $pout $gain $current] value $want {
            if {abs($got - $value) > 1e-4} {
                set ok 0
                set reason "$line, expected $want"
            }
        }
    }
    report $name $ok $reason
}

# -50 dBm (vin 1 mV), 3.9794 dBm (vin 0.5 V, x1 at vsat_drive) and 43.9794 dBm (vin 50 V), from the
# bench's expected vout and idd
check_sweep "sweep known answers" model_params.txt -50,3.979400086720376,43.979400086720376 {
    {-50.0000 -17.344293 32.655707 239.002573}
    {3.9794 28.783718 24.804318 328.659630}
    {43.9794 28.966404 -15.012996 335.314517}
}

# Hard limiters clip at vg = 2 and vd = 2.5, which gives 0.8 W and
# sqrt(0.035^2 + 0.024^2) + 4 sqrt(0.05^2 + 0.0525^2) + 0.004 = 0.336438 A.
check_sweep "sweep of hard limiters" model_params_hard.txt 43.979400086720376 {
    {43.9794 29.030900 -14.948500 336.438190}
}

# Error cases: each must exit non-zero with its own message, so that a case which stops for some other
# reason does not count.
set errors {
    {"missing file"       sweep {model_no_such_file.txt tt}  0     "cannot open parameter file"}
    {"missing row"        sweep {model_params.txt sf}        0     "has no row for corner sf"}
    {"missing column"     sweep {model_missing_column.txt}   0     "no column k_core"}
    {"unknown column"     sweep {model_unknown_column.txt}   0     "unknown column k_other"}
    {"duplicate column"   sweep {model_duplicate_column.txt} 0     "column eta appears twice"}
    {"garbled number"     sweep {model_garbled.txt}          0     "i_drive = '0.0.35' is not a number"}
    {"nan"                sweep {model_nan.txt}              0     "k_core = 'nan' is not a number"}
    {"inf"                sweep {model_inf.txt}              0     "p_drive = 'inf' is not a number"}
    {"overflow"           sweep {model_overflow.txt}         0     "r_core = '1e400' is not finite"}
    {"eta above one"      sweep {model_eta_above_one.txt}    0     "eta 1.2 is outside (0, 1]"}
    {"zero gain"          sweep {model_zero_gain.txt}        0     "gain_core 0 must be positive"}
    {"negative current"   sweep {model_negative_current.txt} 0     "i_other -0.004 is negative"}
    {"negative slope"     sweep {model_negative_slope.txt}   0     "k_drive -0.012 is negative"}
    {"negative expansion" sweep {model_negative_expansion.txt} 0   "expand_drive -0.5 is negative"}
    {"zero vexp"          sweep {model_zero_vexp.txt}        0     "vexp_drive 0 must be positive"}
    {"short row"          sweep {model_short_row.txt}        0     "15 fields where the header has 16"}
    {"duplicate corner"   sweep {model_duplicate_corner.txt} 0     "corner tt already given on line 3"}
    {"no parameter file"  sweep {}                           0     "no parameter file"}
    {"bench, missing row" bench {model_params.txt sf}        {}    "has no row for corner sf"}
    {"bench, no answers"  bench {model_params.txt ff}        {}    "no known answers for corner ff"}
    {"no levels"          sweep {model_params.txt}           {}    "no levels"}
    {"garbled level"      sweep {model_params.txt}           0,abc "level 'abc' is not a number"}
    {"empty level"        sweep {model_params.txt}           0,,3  "empty level in '0,,3'"}
}
foreach case $errors {
    lassign $case name image table levels message
    set arguments [expr {[llength $table] ? [params {*}$table] : {}}]
    if {$levels ne {}} { lappend arguments +levels=$levels }
    lassign [run_vvp [set $image] {*}$arguments] status output
    set ok [expr {$status > 0 && [string first $message $output] >= 0}]
    report $name $ok "exit $status, expected a non-zero exit and '$message'\n$output"
}

puts "pa_model tests: $passed passed, [llength $failed] failed"
foreach name $failed { puts "  failed: $name" }
exit [expr {[llength $failed] > 0}]
