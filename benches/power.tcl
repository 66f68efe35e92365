#!/usr/bin/env tclsh
# Power bench: trim at 27 C on the corner's process and supply, the stepped-drive transient at the corner's
# temperature with the code found, and the real-number model fitted from block runs on the chain's own levels

set here [file dirname [file normalize [info script]]]
source [file join $here model.tcl]

proc main {} {
    global frequency
    set corner [deck::environment SIGNOFF_CORNER]
    lassign [deck::trim_at_27] code trim
    puts "code_27c = $code"
    puts "iq_27c_ma = [deck::figure $trim iq_trimmed_ma]"

    set data [file join [deck::environment SIGNOFF_DIR] power.txt]
    lassign [deck::power_levels $code $frequency] pins levels figures runs
    puts "level_runs = $runs"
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

    # The model is fitted and run on the same levels even where the chain's analysis failed, so that its
    # own figures still print, and compared with the chain only where that analysis stands.
    set model_status [catch {model_on_levels $code $corner $pins} model_pout]
    if {!$status && !$model_status} {
        set status [catch {
            lassign [power::p1db $levels] chain_pin chain_pout chain_gain
            puts [format "model_p1db_error_db = %.3f" [expr {$model_pout - $chain_pout}]]
        } message]
    }
    puts [format "cpu_s = %.1f" $deck::cpu_seconds]
    if {$status} { error $message }
    if {$model_status} { error $model_pout }
}

# the model's output at each level and its 1 dB point, which it returns
proc model_on_levels {code corner pins} {
    set table [fit_model $code $corner]
    set model [model_levels $table $corner $pins]
    lassign [power::p1db $model] model_pin model_pout model_gain
    foreach level $model index {1 2 3 4} {
        puts [format "model_pout_level${index}_dbm = %.3f" [lindex $level 1]]
    }
    puts [format "model_gain_db = %.3f" $model_gain]
    puts [format "model_p1db_dbm = %.3f" $model_pout]
    return $model_pout
}

if {[catch main message]} {
    puts stderr "power bench: $message"
    exit 1
}
