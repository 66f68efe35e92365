#!/usr/bin/env tclsh
# Power bench: trim at 27 C on the corner's process and supply, then the stepped-drive transient at the
# corner's temperature with the code found

set here [file dirname [file normalize [info script]]]
source [file join $here deck.tcl]
source [file join $here .. meas power.tcl]

# Drive levels in dBm: one small-signal level and three 2 dB apart around the input 1 dB point.
set pins {-20 2 4 6}
set frequency 2.45e9

proc main {} {
    global pins frequency
    lassign [deck::trim_at_27] code trim
    puts "code_27c = $code"
    puts "iq_27c_ma = [deck::figure $trim iq_trimmed_ma]"

    lassign $pins pin1 pin2 pin3 pin4
    set body [deck::body benches/power_run.sp [list \
        {^\.param bit7=.*$} [deck::code_bits $code] \
        {^\.param pin1=.*$} ".param pin1=$pin1 pin2=$pin2 pin3=$pin3 pin4=$pin4"]]
    set figures [deck::run power "Power at the corner" [deck::header] $body]
    set iq [deck::figure $figures iq_corner_ma]
    puts [format "iq_corner_ma = %.2f" $iq]
    puts [format "iq_27c_code_error_pct = %.2f" [expr {100.0 * ($iq / 200.0 - 1.0)}]]

    power::main [list -data [file join [deck::environment SIGNOFF_DIR] power.txt] -pins $pins \
        -frequency $frequency -vdd [deck::environment SIGNOFF_VDD]]
    puts [format "cpu_s = %.1f" $deck::cpu_seconds]
}

if {[catch main message]} {
    puts stderr "power bench: $message"
    exit 1
}
