# Merges the extracted MOS fingers whose terminals, model and size are all the same into one
# instance with m, which the kit's model passes to its multiplier.
#
#   tclsh layout/merge.tcl extracted.spice merged.spice
#
# Source and drain are put in name order first (with their junctions), since the devices are
# symmetric. The fingers at an array's edge differ from the inner ones only in their junction
# areas and perimeters (ad, as, pd, ps). They join their group with each of the four as the mean
# over the group weighted by m, so the group keeps the total area and perimeter drawn, and the
# junction model, linear in both, keeps its charge and leakage. A finger that gives a junction as
# zero or not at all (the kit's subcircuit then computes its own) joins only fingers that do the
# same. Nothing else is touched, so every capacitor of the extraction stays.

proc fail {message} {
    puts stderr "merge: $message"
    exit 1
}

proc is_mos {model} {
    regexp {^sg13_(hv|lv)_(n|p)mos$} $model
}

# Joins continuation lines
proc read_lines {path} {
    if {[catch {open $path} channel]} {fail "cannot read $path"}
    set lines {}
    foreach line [split [read $channel] "\n"] {
        if {[string match "+*" $line] && [llength $lines]} {
            lset lines end "[lindex $lines end] [string trimleft [string range $line 1 end]]"
        } else {
            lappend lines $line
        }
    }
    close $channel
    return $lines
}

# Returns {nets model parameters} of an instance line, parameters as a dict
proc parse_instance {line} {
    set words [lrange $line 1 end]
    set first [lsearch -glob $words *=*]
    if {$first < 0} {set first [llength $words]}
    if {$first < 2} {fail "no nets or model in: $line"}
    set nets [lrange $words 0 [expr {$first - 2}]]
    set model [lindex $words [expr {$first - 1}]]
    set parameters [dict create]
    foreach word [lrange $words $first end] {
        if {![regexp {^([A-Za-z_]\w*)=(\S+)$} $word -> key value]} {fail "garbled parameter '$word' in: $line"}
        dict set parameters [string tolower $key] $value
    }
    return [list $nets $model $parameters]
}

# value of a SPICE number with its scale suffix
proc spice_number {text} {
    if {![regexp -nocase {^([-+]?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:e[-+]?[0-9]+)?)(meg|[fpnumkgt])?$} $text -> mantissa suffix]} {
        fail "garbled number '$text'"
    }
    set scale [dict create f 1e-15 p 1e-12 n 1e-9 u 1e-6 m 1e-3 k 1e3 meg 1e6 g 1e9 t 1e12]
    set value [expr {double($mantissa)}]
    if {$suffix ne ""} {set value [expr {$value * [dict get $scale [string tolower $suffix]]}]}
    return $value
}

set junctions {ad as pd ps}

proc merge {lines} {
    global junctions
    set output {}
    set groups [dict create]
    set order {}
    set body 0
    foreach line $lines {
        if {[regexp -nocase {^\s*\.subckt} $line]} {set body 1}
        if {$body && [regexp -nocase {^\s*\.ends} $line]} {
            foreach key $order {
                lassign [dict get $groups $key] name count sums
                lassign $key nets model parameters given
                set text "$name [join $nets] $model"
                foreach parameter $junctions {
                    if {[dict get $given $parameter]} {
                        append text [format " %s=%.6g" $parameter [expr {[dict get $sums $parameter] / $count}]]
                    }
                }
                dict for {parameter value} $parameters {append text " $parameter=$value"}
                lappend output "$text m=$count"
            }
            set groups [dict create]
            set order {}
            lappend output $line
            set body 0
            continue
        }
        if {![regexp -nocase {^\s*X} $line]} {
            lappend output $line
            continue
        }
        lassign [parse_instance $line] nets model parameters
        if {![is_mos $model]} {
            lappend output $line
            continue
        }
        if {[llength $nets] != 4} {fail "a MOS needs four nets: $line"}
        set count 1
        if {[dict exists $parameters m]} {
            set count [dict get $parameters m]
            if {![string is integer -strict $count] || $count < 1} {fail "bad m in: $line"}
            dict unset parameters m
        }
        lassign $nets drain gate source bulk
        if {[string compare $drain $source] > 0} {
            set nets [list $source $gate $drain $bulk]
            foreach {one other} {ad as pd ps} {
                set a [expr {[dict exists $parameters $one] ? [dict get $parameters $one] : ""}]
                set b [expr {[dict exists $parameters $other] ? [dict get $parameters $other] : ""}]
                dict unset parameters $one
                dict unset parameters $other
                if {$b ne ""} {dict set parameters $one $b}
                if {$a ne ""} {dict set parameters $other $a}
            }
        }
        # junctions apart from the key, each summed over the group as m times its value
        set given [dict create]
        set sums [dict create]
        foreach parameter $junctions {
            set value 0.0
            if {[dict exists $parameters $parameter]} {
                set value [spice_number [dict get $parameters $parameter]]
                if {$value < 0.0} {fail "negative $parameter in: $line"}
                dict unset parameters $parameter
            }
            dict set given $parameter [expr {$value > 0.0}]
            dict set sums $parameter [expr {$count * $value}]
        }
        set parameters [lsort -stride 2 -index 0 $parameters]
        set key [list $nets $model $parameters $given]
        if {[dict exists $groups $key]} {
            lassign [dict get $groups $key] name total before
            foreach parameter $junctions {
                dict set before $parameter [expr {[dict get $before $parameter] + [dict get $sums $parameter]}]
            }
            dict set groups $key [list $name [expr {$total + $count}] $before]
        } else {
            dict set groups $key [list [lindex $line 0] $count $sums]
            lappend order $key
        }
    }
    if {$body} {fail "no .ends after .subckt"}
    return $output
}

if {[info exists argv0] && [file tail $argv0] eq "merge.tcl"} {
    if {[llength $argv] != 2} {fail "usage: tclsh merge.tcl extracted.spice merged.spice"}
    lassign $argv source target
    set lines [read_lines $source]
    if {![llength [lsearch -all -regexp $lines {(?i)^\s*\.subckt}]]} {fail "$source holds no subcircuit"}
    set merged [merge $lines]
    set channel [open $target w]
    puts $channel "* merged by layout/merge.tcl from [file tail $source]"
    puts $channel [join $merged "\n"]
    close $channel
}
