# Decks of the command benches: the corner's header and cells, a body from benches/, and ngspice in the
# run folder

namespace eval deck {}

proc deck::environment {name} {
    if {![info exists ::env($name)] || $::env($name) eq ""} { error "environment variable $name is not set" }
    return $::env($name)
}

set deck::project [file normalize [file join [file dirname [info script]] ..]]
set deck::cpu_seconds 0.0

proc deck::read_file {path} {
    set handle [open $path r]
    set text [read $handle]
    close $handle
    return $text
}

proc deck::write_file {path text} {
    set handle [open $path w]
    puts -nonewline $handle $text
    close $handle
}

# The header's temperature line is replaced where the bench works at another temperature (a 27 C trim).
proc deck::header {{temperature {}}} {
    set text [deck::read_file [deck::environment SIGNOFF_HEADER]]
    if {$temperature ne {}} {
        if {![regsub -line {^\.temp\s+\S+$} $text ".temp $temperature" text]} { error "the header has no .temp line" }
    }
    return $text
}

# A project file that a deck includes is written inline, with $ROOT put in, because ngspice leaves $ROOT
# in an included file as it stands (d_cosim then finds no logic). Relative paths are taken from the
# including file's folder, as ngspice does.
proc deck::inline {path text {depth 0}} {
    if {$depth > 8} { error "includes nested too deep at $path" }
    set text [string map [list {$ROOT} $deck::project] $text]
    set folder [file dirname $path]
    set result {}
    foreach line [split $text "\n"] {
        if {[regexp -nocase {^\s*\.include\s+"?([^\s"]+)"?\s*$} $line all name]} {
            set target [file normalize [file join $folder $name]]
            if {[string first "$deck::project/" $target] == 0} {
                if {![file exists $target]} { error "$path includes a missing file: $name" }
                lappend result "* from [string range $target [string length $deck::project/] end]"
                lappend result [deck::inline $target [deck::read_file $target] [expr {$depth + 1}]]
                continue
            }
        }
        lappend result $line
    }
    return [join $result "\n"]
}

# body of a bench file without its title line, with its project includes inlined and the given
# parameter lines put in
proc deck::body {path {replacements {}}} {
    set full [file join $deck::project $path]
    set lines [split [deck::read_file $full] "\n"]
    set text [deck::inline $full [join [lrange $lines 1 end] "\n"]]
    foreach {pattern replacement} $replacements {
        if {![regsub -line $pattern $text $replacement text]} { error "no line matches $pattern in $path" }
    }
    return $text
}

# The kit's OSDI models and one thread, as signoff's own runs have.
proc deck::spiceinit {folder} {
    set kit [file join [deck::environment PDK_ROOT] ihp-sg13g2 libs.tech ngspice osdi]
    set text "set num_threads=1\nset ng_nomodcheck\nset numdgt=10\n"
    foreach model {psp103.osdi psp103_nqs.osdi r3_cmc.osdi mosvar.osdi} {
        append text "osdi [file join $kit $model]\n"
    }
    deck::write_file [file join $folder .spiceinit] $text
}

# Runs one deck in the run folder and returns its printed figures as a dict. A failed run is an error.
proc deck::run {name title header body} {
    set folder [deck::environment SIGNOFF_DIR]
    deck::spiceinit $folder
    set text "$title\n$header\n.include [deck::environment SIGNOFF_NETLIST]\n$body\n"
    deck::write_file [file join $folder $name.sp] $text
    set log [file join $folder $name.log]
    set here [pwd]
    cd $folder
    set timing [file join $folder $name.cpu]
    set status [catch {exec bash -c "TIMEFORMAT='%U %S'; time ngspice -b $name.sp > $name.log 2>&1" 2> $timing} message]
    cd $here
    if {![catch {deck::read_file $timing} used] && [regexp {([0-9.]+)\s+([0-9.]+)} $used all user system]} {
        set deck::cpu_seconds [expr {$deck::cpu_seconds + $user + $system}]
    }
    set output [deck::read_file $log]
    if {$status} { error "$name failed: ngspice stopped ([string trim $message]), see $log" }
    if {[regexp -line {^\s*(Error|ERROR)\M.*$} $output line] || [string match {*simulation(s) aborted*} $output]} {
        error "$name failed: $line"
    }
    set figures [dict create]
    foreach {all key value} [regexp -all -inline -line {^(\w+)\s*=\s*([-+0-9.eE]+(?:inf|nan)?)\s*$} $output] {
        dict set figures $key $value
    }
    return $figures
}

proc deck::figure {figures name} {
    if {![dict exists $figures $name]} { error "figure $name missing from the run" }
    set value [dict get $figures $name]
    if {![string is double -strict $value]} { error "figure $name is not a number: $value" }
    return $value
}

# trim search at 27 C on the corner's process, passives and supply, as in production
proc deck::trim_at_27 {} {
    set figures [deck::run trim27 "Trim search at 27 C" [deck::header 27] [deck::body benches/trim.sp]]
    set code [deck::figure $figures code]
    if {[deck::figure $figures done] != 1} { error "the 27 C search did not finish" }
    if {[deck::figure $figures fail] != 0} { error "the 27 C search ended with fail, so the die would be rejected" }
    if {$code < 0 || $code > 255 || $code != int($code)} { error "bad trim code $code" }
    return [list [expr {int($code)}] $figures]
}

proc deck::code_bits {code} {
    set line ".param"
    for {set bit 7} {$bit >= 0} {incr bit -1} { append line " bit$bit=[expr {($code >> $bit) & 1}]" }
    return $line
}

# Stepped-drive run of the whole chain at a trim code, for the power and sweep benches, which source
# meas/power.tcl. The first guess of the three large levels, 2 dB apart, brackets the 1 dB point at every
# corner in one run: the last whole run put it between 3.1 dBm in (ss_cold) and 6.0 dBm in (ss_hot). When it
# falls outside, the levels move one step per run, at most three more times, so they reach 6 dB either way,
# and a move that undoes the one before ends the search. Returns the input powers, {pin pout current} per
# level, the last run's printed figures and the number of runs.
set deck::small_signal -20
set deck::first_large {3 5 7}
set deck::reruns 3

proc deck::power_levels {code frequency} {
    set data [file join [deck::environment SIGNOFF_DIR] power.txt]
    set large $deck::first_large
    set last_shift 0
    for {set run 0} {1} {incr run} {
        set pins [concat $deck::small_signal $large]
        lassign $pins pin1 pin2 pin3 pin4
        set body [deck::body benches/power_run.sp [list \
            {^\.param bit7=.*$} [deck::code_bits $code] \
            {^\.param pin1=.*$} ".param pin1=$pin1 pin2=$pin2 pin3=$pin3 pin4=$pin4"]]
        set figures [deck::run power "Power at the corner" [deck::header] $body]
        lassign [power::levels $data $pins $frequency 15 25 50.0] levels
        set shift [power::level_shift $levels]
        if {$shift == 0 || $run == $deck::reruns || $shift * $last_shift < 0} break
        puts stderr "levels $large do not bracket the 1 dB point, moved by $shift dB"
        set moved {}
        foreach pin $large { lappend moved [expr {$pin + $shift}] }
        set large $moved
        set last_shift $shift
    }
    return [list $pins $levels $figures [expr {$run + 1}]]
}
