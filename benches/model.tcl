#!/usr/bin/env tclsh
# The real-number model's parameters from block runs at the corner, and the model over given drive levels,
# for the power and sweep benches

set here [file dirname [file normalize [info script]]]
source [file join $here deck.tcl]
source [file join $here .. meas power.tcl]
source [file join $here .. meas rapp.tcl]

set frequency 2.45e9
set omega [expr {2.0 * acos(-1.0) * $frequency}]

# the driver block's drive levels, available power in dBm; the first is small-signal
set drive_pins {-20 0 2 4 6 8 10}

# Each block level runs 20 cycles and is measured over the 7 after 12 of settling. Against 30 cycles with 15
# of settling, the model's 1 dB point moved by 0.011 dB at ss_hot, less than the 0.025 dB by which 45 cycles
# with 30 of settling move it, and the two block runs take a third of their CPU (42 against 130 s).
set block_cycles 20
set block_settle 12

# complex numbers as {re im}
namespace eval complex {}
proc complex::add {a b} { list [expr {[lindex $a 0] + [lindex $b 0]}] [expr {[lindex $a 1] + [lindex $b 1]}] }
proc complex::scale {a k} { list [expr {[lindex $a 0] * $k}] [expr {[lindex $a 1] * $k}] }
proc complex::multiply {a b} {
    lassign $a ar ai
    lassign $b br bi
    list [expr {$ar * $br - $ai * $bi}] [expr {$ar * $bi + $ai * $br}]
}
proc complex::inverse {a} {
    lassign $a ar ai
    set magnitude [expr {$ar * $ar + $ai * $ai}]
    if {$magnitude == 0.0} { error "inverse of zero" }
    list [expr {$ar / $magnitude}] [expr {-$ai / $magnitude}]
}
proc complex::abs {a} { expr {hypot([lindex $a 0], [lindex $a 1])} }

proc figure_pair {figures name} {
    list [deck::figure $figures ${name}_re] [deck::figure $figures ${name}_im]
}

# amplitudes of some columns and means of others over each level's measured cycles
proc block_levels {path amplitude_columns mean_columns count} {
    global frequency block_cycles block_settle
    set columns [concat $amplitude_columns $mean_columns]
    set rows [power::read_table $path [concat time $columns]]
    set period [expr {1.0 / $frequency}]
    set result {}
    for {set level 0} {$level < $count} {incr level} {
        set start [expr {($level * $block_cycles + $block_settle) * $period}]
        set stop [expr {$start + ($block_cycles - $block_settle - 1) * $period}]
        set entry {}
        set index 1
        foreach column $amplitude_columns {
            lappend entry [power::fundamental $rows $index $frequency $start $stop]
            incr index
        }
        foreach column $mean_columns {
            lappend entry [power::mean $rows $index $start $stop]
            incr index
        }
        lappend result $entry
    }
    return $result
}

# level length and stop time of a block deck with the given number of levels
proc block_timing {count} {
    global frequency block_cycles
    set stop [expr {1e9 * $count * $block_cycles / $frequency + 0.01}]
    list {^\.param f0=.*$} ".param f0=$frequency period=\{1 / f0\} level=\{$block_cycles * period\}" \
        {^(tran \S+) \S+} [format {\1 %.5gn} $stop]
}

proc dbm_to_vin {pin} { expr {sqrt(2.0 * 50.0 * 1e-3 * pow(10.0, $pin / 10.0))} }

# The combiner's coupled-inductor analysis with the four cores driven in phase. The core's drain capacitance
# is left out here, because the extracted core in the core block carries its own.
proc combiner_share {} {
    global omega
    set figures [deck::run model_combiner "Combiner analysis for the model" [deck::header] \
        [deck::body benches/combiner.sp [list {^\.param cdrain=.*$} ".param cdrain=0"]]]
    set admittance {0.0 0.0}
    foreach core {1 2 3 4} {
        set impedance [list [deck::figure $figures load_core${core}_ohm] [deck::figure $figures reactance_core${core}_ohm]]
        set admittance [complex::add $admittance [complex::scale [complex::inverse $impedance] 0.25]]
    }
    lassign $admittance conductance susceptance
    if {$conductance <= 0.0} { error "the combiner presents no resistive load" }
    set efficiency [expr {[deck::figure $figures efficiency_pct] / 100.0}]
    if {!($efficiency > 0.0 && $efficiency <= 1.0)} { error "combiner efficiency $efficiency out of range" }

    # Parallel form at the core's straps. The core's DC current comes through the primary halves, so the feed
    # coil carries their loss resistance, and the rest of the load is a resistor and, if the port is
    # capacitive, a capacitor.
    set rfeed [primary_half_resistance]
    set loop [expr {2.0 * $rfeed}]
    if {$susceptance < 0.0} {
        set root [expr {1.0 - 4.0 * $susceptance * $susceptance * $loop * $loop}]
        if {$root <= 0.0} { error "no feed coil gives the port's susceptance $susceptance S" }
        set reactance [expr {(-1.0 - sqrt($root)) / (2.0 * $susceptance)}]
        set capacitance 0
    } else {
        set reactance [expr {$omega * 20e-9}]
        set capacitance [expr {($susceptance + $reactance / ($loop * $loop + $reactance * $reactance)) / $omega}]
    }
    set feed [expr {$reactance / $omega}]
    set remainder [expr {$conductance - $loop / ($loop * $loop + $reactance * $reactance)}]
    if {$remainder <= 0.0} { error "the feed coil's loss alone exceeds the port's conductance" }
    return [dict create rload [expr {1.0 / $remainder}] lfeed $feed rfeed $rfeed cload $capacitance \
        eta $efficiency loss_db [deck::figure $figures loss_db] rcore [expr {1.0 / $conductance}]]
}

# loss resistance of one primary half, from the PSCT's parameters in ip/pa_coils.spice
proc primary_half_resistance {} {
    set text [deck::read_file [file join $deck::project ip pa_coils.spice]]
    foreach name {psct_lp psct_qp psct_f} {
        if {![regexp -line "^\\.param\\s.*\\m$name=(\\S+)" $text all value]} { error "ip/pa_coils.spice has no $name" }
        set $name [string map {n e-9 g e9} $value]
    }
    return [expr {acos(-1.0) * $psct_f * $psct_lp / $psct_qp}]
}

proc series_source {impedance} {
    global omega
    lassign $impedance resistance reactance
    if {$resistance <= 0.0} { error "the driver's share of the primary has no positive resistance: $impedance" }
    if {$reactance >= 0.0} {
        set capacitance 1e-9
        set inductance [expr {($reactance + 1.0 / ($omega * $capacitance)) / $omega}]
    } else {
        set inductance 1e-12
        set capacitance [expr {1.0 / ($omega * ($omega * $inductance - $reactance))}]
    }
    return [list $resistance $inductance $capacitance]
}

proc level_params {prefix values} {
    set line ".param"
    set index 0
    foreach value $values {
        append line " $prefix$index=$value"
        incr index
    }
    return $line
}

set model_columns {gain_drive expand_drive vexp_drive vsat_drive p_drive gain_core vsat_core p_core r_core eta
    i_drive k_drive i_core k_core i_other}

proc write_parameters {path corner parameters} {
    set header "corner"
    set row $corner
    foreach name $::model_columns {
        append header " $name"
        append row " [format %.6g [dict get $parameters $name]]"
    }
    deck::write_file $path "# pa_model parameters fitted by benches/model.tcl from the block runs at this corner\n$header\n$row\n"
}

# the model over the given levels: {pin pout idd_ma} per level
proc model_levels {parameters_file corner pins} {
    set sweep [file join $deck::project build model pa_model_sweep.vvp]
    if {![file exists $sweep]} { error "the model is not built: $sweep (make model)" }
    set output [exec vvp -n $sweep +pa_model_params=$parameters_file +pa_model_corner=$corner \
        +levels=[join $pins ,] 2>@1]
    set levels {}
    foreach line [split $output "\n"] {
        if {[regexp {^model_level pin_dbm=(\S+) pout_dbm=(\S+) gain_db=\S+ idd_ma=(\S+)$} $line all pin pout idd]} {
            lappend levels [list $pin $pout $idd]
        }
    }
    if {[llength $levels] != [llength $pins]} { error "the model printed [llength $levels] levels for [llength $pins]:\n$output" }
    return $levels
}

# Block runs at the given trim code and the fits, which write the corner's parameter table into the run
# folder and return its path.
proc fit_model {code corner} {
    global omega drive_pins
    set folder [deck::environment SIGNOFF_DIR]
    set bits [deck::code_bits $code]

    # combiner share and the core's admittances at idle
    set share [combiner_share]
    dict with share {}
    puts [format "combiner_eta = %.4f" $eta]
    puts [format "combiner_loss_db = %.3f" $loss_db]
    puts [format "core_load_ohm = %.3f" $rcore]
    set load [list {^\.param rload=.*$} ".param rload=$rload lfeed=$lfeed rfeed=$rfeed cload=$cload"]
    set idle [deck::run model_core_ac "Core admittances at idle" [deck::header] \
        [deck::body benches/model_core_ac.sp [concat [list {^\.param bit7=.*$} $bits] $load]]]
    set gate [figure_pair $idle ygate]
    set primary [figure_pair $idle yprimary]
    set transfer [figure_pair $idle transfer]
    lassign $gate conductance susceptance
    if {$conductance <= 0.0 || $susceptance <= 0.0} { error "the core's gate admittance $gate is not a lossy capacitance" }
    set rgate [expr {1.0 / $conductance}]
    set cgate [expr {$susceptance / $omega}]
    puts [format "core_gate_ohm = %.2f" $rgate]
    puts [format "core_gate_pf = %.4f" [expr {$cgate * 1e12}]]

    # driver into the interstage, each core's gates as their admittance at idle
    set drive [deck::run model_drive "Driver into the interstage" [deck::header] \
        [deck::body benches/model_drive.sp [list {^\.param bit7=.*$} $bits \
            {^\.param rgate=.*$} ".param rgate=$rgate cgate=$cgate" \
            {^\.param pin0=.*$} [level_params pin $drive_pins] {*}[block_timing [llength $drive_pins]]]]]
    set drive_levels [block_levels [file join $folder model_drive.txt] gate {idrive ibias} \
        [llength $drive_pins]]
    set drive_points {}
    set drive_current {}
    set bias_current 0.0
    foreach pin $drive_pins level $drive_levels {
        lassign $level vgate idrive ibias
        lappend drive_points [list [dbm_to_vin $pin] $vgate]
        lappend drive_current [list $vgate $idrive]
        set bias_current [expr {$bias_current + $ibias / [llength $drive_pins]}]
    }

    # The core's source is the driver's share of the primary: with four like cores in phase, each
    # transformer sees the rest of the primary network at four times its impedance.
    set rest [complex::add [figure_pair $drive ydrain] [complex::scale $primary -4.0]]
    set source [complex::scale [complex::inverse $rest] 4.0]
    lassign [series_source $source] rsource lsource csource
    puts [format "core_source_ohm = %.2f" [lindex $source 0]]
    puts [format "core_source_reactance_ohm = %.2f" [lindex $source 1]]
    set gain_to_gate [complex::abs [complex::multiply $transfer \
        [complex::inverse [complex::add {1.0 0.0} [complex::multiply $source $primary]]]]]

    # core levels that cover the gate swings of the driver block, with the top one 2 dB beyond
    set emfs {}
    foreach point $drive_points { lappend emfs [format %.6g [expr {[lindex $point 1] / $gain_to_gate}]] }
    lset emfs end [format %.6g [expr {[lindex $emfs end] * pow(10.0, 2.0 / 20.0)}]]
    set core [deck::run model_core "One core into its share of the combiner" [deck::header] \
        [deck::body benches/model_core.sp [concat [list {^\.param bit7=.*$} $bits] $load [list \
            {^\.param rsource=.*$} ".param rsource=$rsource lsource=$lsource csource=$csource" \
            {^\.param emf0=.*$} [level_params emf $emfs]] [block_timing [llength $emfs]]]]]
    set core_levels [block_levels [file join $folder model_core.txt] {drain gate} icore \
        [llength $emfs]]

    # The core's input is the gate swing that the linear gate load would show, which is what the driver
    # block gives; at the small-signal level the two agree.
    set gate_ratio [expr {[lindex $core_levels 0 1] / [lindex $emfs 0]}]
    puts [format "core_gate_per_emf = %.5f" $gate_ratio]
    puts [format "core_gate_per_emf_ac = %.5f" $gain_to_gate]
    set core_points {}
    set core_current {}
    foreach emf $emfs level $core_levels {
        lassign $level vdrain vgate icore
        lappend core_points [list [expr {$emf * $gate_ratio}] $vdrain]
        lappend core_current [list $vdrain $icore]
    }

    # fits
    set drive_fit [rapp::fit_expanding $drive_points]
    set core_fit [rapp::fit $core_points]
    lassign [rapp::class_ab_current $drive_current] i_drive k_drive
    lassign [rapp::class_ab_current $core_current] i_core k_core
    set parameters [dict create \
        gain_drive [dict get $drive_fit gain] expand_drive [dict get $drive_fit expand] \
        vexp_drive [dict get $drive_fit vexp] vsat_drive [dict get $drive_fit vsat] p_drive [dict get $drive_fit p] \
        gain_core [dict get $core_fit gain] vsat_core [dict get $core_fit vsat] p_core [dict get $core_fit p] \
        r_core $rcore eta $eta i_drive $i_drive k_drive $k_drive i_core $i_core k_core $k_core i_other $bias_current]
    foreach name $::model_columns {
        puts [format "%s = %.6g" $name [dict get $parameters $name]]
    }
    puts [format "fit_drive_error_db = %.4f" [dict get $drive_fit error_db]]
    puts [format "fit_core_error_db = %.4f" [dict get $core_fit error_db]]
    set table [file join $folder model_parameters.txt]
    write_parameters $table $corner $parameters
    return $table
}
