#!/usr/bin/env tclsh
# S-parameter bench: trim at 27 C on the corner's process and supply, then small-signal S-parameters at the
# corner's temperature with the code found

set here [file dirname [file normalize [info script]]]
source [file join $here deck.tcl]
source [file join $here .. meas sparam.tcl]

proc main {} {
    lassign [deck::trim_at_27] code trim
    puts "code_27c = $code"
    set body [deck::body benches/sparam_run.sp [list {^\.param bit7=.*$} [deck::code_bits $code]]]
    deck::run sparam "S-parameters at the corner" [deck::header] $body
    sparam::main [list -data [file join [deck::environment SIGNOFF_DIR] sparam.txt]]
    puts [format "cpu_s = %.1f" $deck::cpu_seconds]
}

if {[catch main message]} {
    puts stderr "sparam bench: $message"
    exit 1
}
