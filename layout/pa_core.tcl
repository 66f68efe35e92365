# Magic script that draws pa_core from the kit's device generators
#
# Run from the project root:
#   magic -dnull -noconsole -rcfile $PDK_ROOT/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc layout/pa_core.tcl
# PA_CORE_OUT names the output folder (build/layout) and PA_CORE_PART picks what is drawn:
# "core" (the default) or "unit", one input and cascode cell with its ports labelled.

drc off
snap internal
set out [expr {[info exists env(PA_CORE_OUT)] ? $env(PA_CORE_OUT) : "build/layout"}]
set part [expr {[info exists env(PA_CORE_PART)] ? $env(PA_CORE_PART) : "core"}]
file mkdir $out
cd $out

# drawing helpers, all in microns
proc rect {layer x1 y1 x2 y2} {
    box values ${x1}um ${y1}um ${x2}um ${y2}um
    paint $layer
}

proc label_port {name layer x1 y1 x2 y2} {
    box values ${x1}um ${y1}um ${x2}um ${y2}um
    label $name c $layer
    port make
}

# Cut boxes grow the metal around them by the kit's end enclosures.
set cut_margin {via1 0.06 via2 0.06 via3 0.06 via4 0.06 via5 0.45 via6 0.6}
set cut_metals {via1 {m1 m2} via2 {m2 m3} via3 {m3 m4} via4 {m4 m5} via5 {m5 m6} via6 {m6 m7}}

proc cut {via x1 y1 x2 y2} {
    global cut_margin cut_metals
    set grow [dict get $cut_margin $via]
    foreach metal [dict get $cut_metals $via] {
        rect $metal [expr {$x1 - $grow}] [expr {$y1 - $grow}] [expr {$x2 + $grow}] [expr {$y2 + $grow}]
    }
    rect $via $x1 $y1 $x2 $y2
}

# Stack of cuts from metal "from" to metal "to" (numbers, TopMetal1 is 6) in one box.
proc stack {from to x1 y1 x2 y2} {
    for {set level $from} {$level < $to} {incr level} {
        set shrink [expr {$level >= 5 ? 0.5 : 0.1}]
        if {$level == 6} {set shrink 1.0}
        cut via$level [expr {$x1 + $shrink}] [expr {$y1 + $shrink}] [expr {$x2 - $shrink}] [expr {$y2 - $shrink}]
    }
}

# One generated device as a cell of its own, so an array reuses it. This leaves a scratch
# cell loaded, so the caller loads its target afterwards.
proc device {generator cell args} {
    if {[lsearch [cellname list allcells] $cell] >= 0} {return $cell}
    load scratch_$cell -force
    box values 0 0 0 0
    magic::gencell sg13g2::$generator dev {*}$args
    set made [lindex [cellname list children scratch_$cell] 0]
    cellname rename $made $cell
    return $cell
}

proc place {cell x y {orient 0}} {
    box values 0 0 0 0
    getcell $cell $orient child 0 0 parent ${x}um ${y}um
}

# Unit cell geometry
# Fingers sit at a pitch of 0.83 um. The input is centred on x = 0 and the cascode on
# x = cascode_x, both on y = 0 in guard rings of their own.
set pitch 0.83
set finger 12
set input_fingers 8
set cascode_fingers 12
set cascode_x 10.62
set cell_width 22.0
set cell_height 15.6

proc column_x {centre fingers index} {
    global pitch
    expr {$centre - $fingers * $pitch / 2.0 + $index * $pitch}
}

# fet options shared by every RF finger: gate contacts at both ends joined on Metal2, no
# source or drain vias (the straps below place their own)
set rf_options {l 0.45 guard 1 topc 1 botc 1 conn_gates 1 viasrc 0 viadrn 0 viagate 100 doports 0}

# Vias from a Metal2 band down to every other diffusion column, starting at column "first"
proc column_vias {centre fingers first y1 y2} {
    for {set index $first} {$index <= $fingers} {incr index 2} {
        set x [column_x $centre $fingers $index]
        rect via1 [expr {$x - 0.1}] $y1 [expr {$x + 0.1}] $y2
    }
}

# Input and cascode with their Metal2 straps, in the current cell. The outer diffusions of
# both devices are sources: the input source and the cascode drain take the upper band, the
# node between them the lower band.
proc cell_devices {target prefix finger nin ncas xc} {
    global rf_options pitch
    device sg13_hv_nmos ${prefix}_input w $finger nf $nin {*}$rf_options
    device sg13_hv_nmos ${prefix}_cascode w $finger nf $ncas {*}$rf_options
    load $target -force
    set h [expr {$finger / 2.0}]
    set in_half [expr {$nin * $pitch / 2.0 + 0.66}]
    set cas_half [expr {$ncas * $pitch / 2.0 + 0.66}]
    set top [expr {$h - 0.25}]
    set via_top [expr {$h - 0.4}]
    place ${prefix}_input 0 0
    place ${prefix}_cascode $xc 0

    rect m2 [expr {-$in_half - 0.17}] 0.3 [expr {$xc - $cas_half + 0.27}] $top
    column_vias 0 $nin 0 0.45 $via_top
    rect m2 [expr {$xc - $cas_half + 0.64}] 0.3 [expr {$xc + $cas_half - 0.54}] $top
    column_vias $xc $ncas 1 0.45 $via_top
    rect m2 [expr {-$in_half + 0.38}] -$top [expr {$xc + $cas_half - 0.54}] -0.3
    column_vias 0 $nin 1 -$via_top -0.45
    column_vias $xc $ncas 0 -$via_top -0.45

    # guard rings to VSS through the upper band
    foreach edge [list [expr {-$in_half}] [expr {$xc - $cas_half}]] {
        rect m1 [expr {$edge - 0.13}] 0.4 [expr {$edge + 0.23}] [expr {$h - 0.35}]
        rect via1 [expr {$edge - 0.05}] 0.5 [expr {$edge + 0.15}] [expr {$h - 0.45}]
    }

    # gate landings above and below the rings
    set in_edge [expr {$nin * $pitch / 2.0}]
    set cas_edge [expr {$ncas * $pitch / 2.0}]
    foreach side {1 -1} {
        set y1 [expr {$side * ($h + 0.1)}]
        set y2 [expr {$side * ($h + 1.3)}]
        rect m2 -$in_edge $y1 [expr {-$in_edge + 0.83 * ($nin / 2) - 0.275}] $y2
        rect m2 [expr {$xc - $cas_edge}] $y1 [expr {$xc - $cas_edge + 2.38}] $y2
    }
}

# Unit cell of the core
# kind "core" takes its gate and drain up to the column trunks, "diode" ties gate and drain
# on Metal3 and takes them to the gate trunk, "dump" ties them and takes them to the drain
# trunk, "dummy" ties every terminal to VSS.
proc unit_cell {kind} {
    global finger input_fingers cascode_fingers cascode_x
    set name pa_unit_$kind
    if {[lsearch [cellname list allcells] $name] >= 0} {return $name}
    cell_devices $name pa $finger $input_fingers $cascode_fingers $cascode_x
    set xc $cascode_x

    switch $kind {
        core {
            foreach side {1 -1} {
                cut via2 -3.1 [expr {$side * 6.5}] -0.8 [expr {$side * 7.1}]
                stack 3 5 -3.3 [expr {$side * 6.3}] -0.6 [expr {$side * 7.3}]
                cut via2 [expr {$xc - 4.8}] [expr {$side * 6.5}] [expr {$xc - 2.8}] [expr {$side * 7.1}]
                cut via3 [expr {$xc - 4.8}] [expr {$side * 6.5}] [expr {$xc - 2.8}] [expr {$side * 7.1}]
            }
            cut via2 0.4 0.6 3.2 5.4
            stack 3 6 0.2 0.4 3.4 5.6
            cut via2 [expr {$xc - 1.3}] 0.6 [expr {$xc + 4.9}] 5.4
            stack 3 7 [expr {$xc - 1.5}] 0.4 [expr {$xc + 5.1}] 5.6
        }
        diode -
        dump {
            # gate and drain tied on Metal3 across the top of the cell
            foreach side {1 -1} {
                cut via2 -3.1 [expr {$side * 6.5}] -0.8 [expr {$side * 7.1}]
                cut via2 [expr {$xc - 4.8}] [expr {$side * 6.5}] [expr {$xc - 2.8}] [expr {$side * 7.1}]
                cut via3 [expr {$xc - 4.8}] [expr {$side * 6.5}] [expr {$xc - 2.8}] [expr {$side * 7.1}]
            }
            rect m3 -3.3 3.6 [expr {$xc + 5.0}] 5.6
            rect m3 -3.3 3.6 -0.6 7.3
            rect m3 -3.3 -7.3 -0.6 -6.3
            rect m3 -4.6 -7.3 -3.3 7.3
            cut via2 [expr {$xc - 1.3}] 3.8 [expr {$xc + 4.9}] 5.4
            cut via2 0.4 0.6 3.2 2.8
            stack 3 6 0.2 0.4 3.4 3.0
            if {$kind eq "diode"} {
                stack 3 5 -3.3 6.3 -0.6 7.3
                stack 3 5 -3.3 -7.3 -0.6 -6.3
            } else {
                stack 3 7 [expr {$xc - 1.5}] 0.0 [expr {$xc + 5.1}] 5.6
            }
        }
        dummy {
            foreach side {1 -1} {
                rect m2 -3.32 [expr {$side * 5.7}] -0.6 [expr {$side * 6.2}]
                rect m2 [expr {$xc - 4.98}] [expr {$side * 5.7}] [expr {$xc - 2.6}] [expr {$side * 6.2}]
            }
            rect m2 -3.6 -5.75 -3.3 5.75
            cut via2 0.4 0.6 3.2 5.4
            stack 3 6 0.2 0.4 3.4 5.6
        }
    }
    return $name
}

# Column trunks over a column whose cells sit at x and span y1 to y2: input gate on Metal5,
# cascode gate on Metal4, VSS on TopMetal1 and the drain on TopMetal2
proc column_trunks {x y1 y2} {
    global cascode_x
    set xc [expr {$x + $cascode_x}]
    rect m5 [expr {$x - 3.4}] $y1 [expr {$x - 0.5}] $y2
    rect m4 [expr {$xc - 5.0}] $y1 [expr {$xc - 2.6}] $y2
    rect m6 [expr {$x - 3.9}] $y1 [expr {$x + 3.9}] $y2
    rect m7 [expr {$xc - 1.5}] $y1 [expr {$xc + 5.1}] $y2
}

# Driver cell as it would be drawn: 10 um fingers, 5 input and 10 cascode, Metal2 straps only
if {$part eq "driver"} {
    cell_devices pa_driver_unit drv 10 5 10 9.5
    label_port outp m2 12.0 2.0 13.0 3.0
    label_port drainp m2 3.0 -3.0 4.0 -2.0
    label_port inp m2 -1.5 5.2 -0.5 6.2
    label_port cascode m2 6.0 5.2 6.6 6.2
    label_port vss m2 -2.5 2.0 -1.5 3.0
    save pa_driver_unit
    gds write pa_driver_unit.gds
    quit -noprompt
}

# Single cell for comparison with the schematic
if {$part eq "unit"} {
    set cell [unit_cell core]
    load pa_unit -force
    place $cell 0 0
    column_trunks 0 -7.5 7.5
    set xc $cascode_x
    label_port outp m7 [expr {$xc}] 2.0 [expr {$xc + 1}] 3.0
    label_port inp m5 -3.0 0 -2.0 1.0
    label_port cascode m4 [expr {$xc - 4.5}] 0 [expr {$xc - 3.5}] 1.0
    label_port vss m6 0.5 2.0 1.5 3.0
    label_port drainp m2 2 -3 3 -2
    save pa_unit
    gds write pa_unit.gds
    quit -noprompt
}
