#!/usr/bin/env tclsh
# Eight-level sweep at one corner on the transistors and on the model fitted from the block runs, written
# as sweep.csv in the run folder

set here [file dirname [file normalize [info script]]]
source [file join $here model.tcl]

set sweep_levels {-20 -10 -4 0 2 4 6 8}

proc sweep_main {} {
    global frequency sweep_levels
    set corner [deck::environment SIGNOFF_CORNER]
    set folder [deck::environment SIGNOFF_DIR]
    set vdd [deck::environment SIGNOFF_VDD]
    lassign [deck::trim_at_27] code trim
    puts "code_27c = $code"
    set table [fit_model $code $corner]

    set parameters {}
    foreach pin $sweep_levels index {1 2 3 4 5 6 7 8} { lappend parameters "pin$index=$pin" }
    set body [deck::body benches/sweep_run.sp [list \
        {^\.param bit7=.*$} [deck::code_bits $code] \
        {^\.param pin1=.*$} ".param [join $parameters { }]"]]
    deck::run sweep "Eight-level sweep" [deck::header] $body
    lassign [power::levels [file join $folder sweep.txt] $sweep_levels $frequency 15 25 50.0] chain settling
    set model [model_levels $table $corner $sweep_levels]

    set handle [open [file join $folder sweep.csv] w]
    puts $handle "pin_dbm,view,pout_dbm,gain_db,idd_ma,pae_pct"
    foreach level $chain {
        lassign $level pin pout current
        puts $handle [sweep_row $pin transistors $pout [expr {1e3 * $current}] $vdd]
    }
    foreach level $model {
        lassign $level pin pout idd
        puts $handle [sweep_row $pin model $pout $idd $vdd]
    }
    close $handle
    lassign [power::p1db $chain] chain_pin chain_pout
    lassign [power::p1db $model] model_pin model_pout
    puts [format "p1db_chain_dbm = %.3f" $chain_pout]
    puts [format "p1db_model_dbm = %.3f" $model_pout]
    puts [format "settling_pct = %.3f" [expr {100.0 * $settling}]]
    puts [format "cpu_s = %.1f" $deck::cpu_seconds]
}

proc sweep_row {pin view pout idd vdd} {
    set pae [power::pae $pin $pout $vdd [expr {$idd * 1e-3}]]
    format "%g,%s,%.3f,%.3f,%.2f,%.2f" $pin $view $pout [expr {$pout - $pin}] $idd $pae
}

if {[catch sweep_main message]} {
    puts stderr "sweep: $message"
    exit 1
}
