#!/usr/bin/env tclsh
# Power bench: trim at 27 C on the corner's process and supply, then the stepped-drive transient at the
# corner's temperature with the code found

set here [file dirname [file normalize [info script]]]
source [file join $here deck.tcl]
source [file join $here .. meas power.tcl]

set frequency 2.45e9
set small_signal -20

# First guess of the three large levels, 2 dB apart. The last whole run put the 1 dB point between 3.1 dBm
# in (ss_cold) and 6.0 dBm in (ss_hot), so one run brackets it at every corner.
set large {3 5 7}

# Runs beyond the first when the 1 dB point falls outside the large levels. Each moves them one step, so
# three more runs reach 6 dB either way. A move that undoes the one before ends the search.
set reruns 3

proc run_levels {code pins} {
    global frequency
    lassign $pins pin1 pin2 pin3 pin4
    set body [deck::body benches/power_run.sp [list \
        {^\.param bit7=.*$} [deck::code_bits $code] \
        {^\.param pin1=.*$} ".param pin1=$pin1 pin2=$pin2 pin3=$pin3 pin4=$pin4"]]
    return [deck::run power "Power at the corner" [deck::header] $body]
}

proc main {} {
    global frequency small_signal large reruns
    lassign [deck::trim_at_27] code trim
    puts "code_27c = $code"
    puts "iq_27c_ma = [deck::figure $trim iq_trimmed_ma]"

    set data [file join [deck::environment SIGNOFF_DIR] power.txt]
    set last_shift 0
    for {set run 0} {1} {incr run} {
        set pins [concat $small_signal $large]
        set figures [run_levels $code $pins]
        lassign [power::levels $data $pins $frequency 15 25 50.0] levels
        set shift [power::level_shift $levels]
        if {$shift == 0 || $run == $reruns || $shift * $last_shift < 0} break
        puts stderr "power bench: levels $large do not bracket the 1 dB point, moved by $shift dB"
        set moved {}
        foreach pin $large { lappend moved [expr {$pin + $shift}] }
        set large $moved
        set last_shift $shift
    }
    puts "level_runs = [expr {$run + 1}]"
    set iq [deck::figure $figures iq_corner_ma]
    puts [format "iq_corner_ma = %.2f" $iq]
    puts [format "iq_27c_code_error_pct = %.2f" [expr {100.0 * ($iq / 200.0 - 1.0)}]]
    foreach pin $pins index {1 2 3 4} { puts "pin_level${index}_dbm = $pin" }

    # gain of each stage at the chain's own levels, core 1 with its straps and leads standing for the four
    power::stages_main [list -data $data -pins $pins \
        -frequency $frequency -stages {{balun emf driver_in} {driver driver_in driver_out}
        {interstage driver_out core_in} {core core_in core_out} {combiner core_out out}}]

    power::supply_ring_main [list -data $data -pins $pins -frequency $frequency]

    set status [catch {power::main [list -data $data -pins $pins -frequency $frequency \
        -vdd [deck::environment SIGNOFF_VDD]]} message]
    puts [format "cpu_s = %.1f" $deck::cpu_seconds]
    if {$status} { error $message }
}

if {[catch main message]} {
    puts stderr "power bench: $message"
    exit 1
}
