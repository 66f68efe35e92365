#!/usr/bin/env tclsh
# Stress bench: trim at 27 C, then the chain at 10 dBm available drive into 50 ohm, or with "vswr" into
# four loads on the VSWR 3:1 circle, with each RF device group's largest terminal voltages

set here [file dirname [file normalize [info script]]]
source [file join $here deck.tcl]
source [file join $here .. meas stress.tcl]

set frequency 2.45e9
set settle 15
set measure 20
set bound 3.0

# RF devices as {group name drain gate source body}
# Every core is the drawn core's merged extraction, whose body is its VSS port. The driver's body is the
# die's VSS, which the deck grounds.
proc devices {} {
    set list {}
    foreach side {p n} name {plus minus} {
        lappend list [list driver_input "driver $name" xtop.xdriver.x$side xtop.din$side 0 0]
        lappend list [list driver_cascode "driver $name" xtop.dout$side xtop.xdriver.vcas xtop.xdriver.x$side 0]
    }
    foreach core {1 2 3 4} {
        foreach side {p n} name {plus minus} {
            lappend list [list core_input "core $core $name" xtop.xcore$core.drain$side xtop.i$core$side \
                xtop.vss$core xtop.vss$core]
            lappend list [list core_cascode "core $core $name" xtop.d$core$side xtop.xcore$core.cascode \
                xtop.xcore$core.drain$side xtop.vss$core]
        }
    }
    return $list
}

proc nets {devices} {
    set result {}
    foreach device $devices {
        foreach net [lrange $device 2 5] {
            if {$net ne "0" && $net ni $result} { lappend result $net }
        }
    }
    return $result
}

# loads on the VSWR 3:1 circle, the reactive ones as 30 ohm with a series coil or capacitor
proc loads {} {
    global frequency
    set omega [expr {2.0 * acos(-1.0) * $frequency}]
    set coil [format %.4gn [expr {40.0 / $omega * 1e9}]]
    set capacitor [format %.4gp [expr {1e12 / (40.0 * $omega)}]]
    dict create \
        low "Rload rfout 0 16.7" \
        high "Rload rfout 0 150" \
        inductive "Rload rfout load 30\nLload load 0 $coil" \
        capacitive "Rload rfout load 30\nCload load 0 $capacitor"
}

proc run_load {code name load} {
    set nets [concat rfout [nets [devices]]]
    set body [deck::body benches/stress_run.sp [list \
        {^\.param bit7=.*$} [deck::code_bits $code] \
        {^Rload rfout 0 50$} $load \
        {^save rfout$} "save $nets" \
        {^wrdata stress.txt rfout$} "wrdata $name.txt $nets"]]
    deck::run $name "Stress at 10 dBm available drive" [deck::header] $body
    return [file join [deck::environment SIGNOFF_DIR] $name.txt]
}

# A peak that still grows within the window would be read low, so such a run is refused. One that falls
# is the tail of the turn-on and only makes the figure pessimistic.
proc measure_load {data load prefix} {
    global frequency settle measure
    set period [expr {1.0 / $frequency}]
    set groups [stress::groups $data [devices] [expr {$settle * $period}] [expr {($settle + $measure) * $period}]]
    stress::print_groups $groups $prefix
    set middle [expr {($settle + $measure / 2) * $period}]
    set change [stress::rise [stress::groups $data [devices] [expr {$settle * $period}] $middle] \
        [stress::groups $data [devices] $middle [expr {($settle + $measure) * $period}]]]
    puts [format "%speak_rise_pct = %.2f" $prefix [expr {100.0 * $change}]]
    if {$change > 0.01} { error "under the $load load the peaks grew by [format %.2f [expr {100.0 * $change}]]% within the window" }
    return $groups
}

proc print_margin {groups} {
    global bound
    lassign [stress::least_margin $groups $bound {vds vgs vgd}] margin where
    puts [format "least_margin_v = %.3f" $margin]
    puts "# least margin: $where"
}

proc main {mode} {
    global frequency settle measure
    if {$mode ni {nominal vswr}} { error "unknown mode $mode" }
    lassign [deck::trim_at_27] code trim
    puts "code_27c = $code"
    puts [format "search_cpu_s = %.1f" $deck::cpu_seconds]

    if {$mode eq "nominal"} {
        set before $deck::cpu_seconds
        set groups [measure_load [run_load $code stress "Rload rfout 0 50"] 50-ohm {}]
        puts [format "transient_cpu_s = %.1f" [expr {$deck::cpu_seconds - $before}]]
        print_margin $groups
    } else {
        set results {}
        set spurs {}
        dict for {load line} [loads] {
            set before $deck::cpu_seconds
            set data [run_load $code stress_$load $line]
            set groups [measure_load $data $load ${load}_]
            # DFT over the 20 measured cycles: 122.5 MHz resolution, DC to 12.25 GHz (five harmonics)
            lassign [stress::spur_main [list -data $data -column rfout -frequency $frequency \
                -settle $settle -measure $measure -harmonics 5]] level line
            puts [format "%s_spur_dbc = %.2f" $load $level]
            puts [format "%s_spur_ghz = %.4f" $load [expr {$line / 1e9}]]
            puts [format "%s_cpu_s = %.1f" $load [expr {$deck::cpu_seconds - $before}]]
            lappend results "$load load" $groups
            lappend spurs [list $level $line $load]
        }
        set worst [stress::worst $results]
        stress::print_groups $worst
        lassign [stress::largest $spurs] level line load
        puts [format "spur_dbc = %.2f" $level]
        puts [format "# largest spur at %.4f GHz under the %s load" [expr {$line / 1e9}] $load]
        print_margin $worst
    }
    puts [format "cpu_s = %.1f" $deck::cpu_seconds]
}

set mode [expr {[llength $argv] > 0 ? [lindex $argv 0] : "nominal"}]
if {[catch {main $mode} message]} {
    puts stderr "stress bench: $message"
    puts [format "cpu_s = %.1f" $deck::cpu_seconds]
    exit 1
}
