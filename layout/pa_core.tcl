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
set here [file dirname [file normalize [info script]]]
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

# The generator's dialog clamps cap_cmim at 30 um, so its draw procedure is called directly for
# the schematic's 60 um cells.
proc mim {w l} {
    set name pa_mim
    if {[lsearch [cellname list allcells] $name] >= 0} {return $name}
    load $name -force
    box values 0 0 0 0
    sg13g2::cap_cmim_draw [dict merge [sg13g2::cap_cmim_defaults] [list w $w l $l nx 1 ny 1]]
    return $name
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

proc column_x {centre fingers index {spacing 0.83}} {
    expr {$centre - $fingers * $spacing / 2.0 + $index * $spacing}
}

# fet options shared by every RF finger: gate contacts at both ends joined on Metal2, no
# source or drain vias (the straps below place their own)
set rf_options {l 0.45 guard 1 topc 1 botc 1 conn_gates 1 viasrc 0 viadrn 0 viagate 100 doports 0}

# Vias from a Metal2 band down to every other diffusion column, starting at column "first"
proc column_vias {centre fingers first y1 y2 {spacing 0.83}} {
    for {set index $first} {$index <= $fingers} {incr index 2} {
        set x [column_x $centre $fingers $index $spacing]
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
            cut via2 3.9 -5.4 5.3 -0.6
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
                cut via2 3.7 -5.4 5.2 -0.6
                cut via3 3.7 -5.4 5.2 -0.6
            } else {
                stack 3 7 [expr {$xc - 1.5}] 0.0 [expr {$xc + 5.1}] 5.6
                rect m2 [expr {$xc + 4.9}] -5.75 [expr {$xc + 7.0}] -0.3
                cut via2 [expr {$xc + 5.8}] -5.4 [expr {$xc + 6.8}] -0.6
            }
        }
        dummy {
            foreach side {1 -1} {
                rect m2 -3.32 [expr {$side * 5.7}] -0.275 [expr {$side * 6.2}]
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

# ---------------------------------------------------------------------------------------------
# The core

load pa_core -force
set top pa_core

# Array of unit cells
# Columns alternate plus and minus, so every plus cell has a minus neighbour and the RF currents
# close within the pair. The bias and dump diodes share the middle column in the order
# D U U D D U U D, whose two centroids sit on the array centre. Rows 0 and 11 and the outer
# columns are dummies.
set columns {dummy p n p n p special n p n p n dummy}
set special {dummy dummy diode dump dump diode diode dump dump diode dummy dummy}
set rows 12
set array_bottom -7.8
set array_top [expr {($rows - 1) * $cell_height + 7.8}]
set special_x [expr {[lsearch $columns special] * $cell_width}]
set array_right [expr {([llength $columns] - 1) * $cell_width + 17.0}]

foreach kind {core diode dump dummy} {unit_cell $kind}
load $top

set column 0
foreach type $columns {
    set x [expr {$column * $cell_width}]
    for {set row 0} {$row < $rows} {incr row} {
        set y [expr {$row * $cell_height}]
        if {$type eq "dummy" || $row == 0 || $row == $rows - 1} {
            set kind dummy
        } elseif {$type eq "special"} {
            set kind [lindex $special $row]
        } else {
            set kind core
        }
        place pa_unit_$kind $x $y
    }
    incr column
}

# Collector bands
# Below the array: inn on Metal5, outn on TopMetal2 and VSS on TopMetal1 share band A, and the
# cascode gate has band B on Metal4. Above it band A holds inp, outp and VSS, and band B the
# cascode gate again, next to its MIM capacitors.
# Drains are on TopMetal2 (3 um thick) and sources on TopMetal1 (2 um). At the 1 dB point a side
# draws about 80 mA mean and 300 mA peak (6 mA a cell). A 6.6 um drain trunk carries its
# column's 10 cells, 16 mA mean and 60 mA peak (2.4 and 9 mA/um), and a 16 um collector a whole
# side (5 and 19 mA/um). A 7.8 um source trunk returns to both bands, so it carries half its
# column's current each way (1 mA/um mean). The process specification's current-density table
# was not at hand, so these figures are unchecked.
set band_low {-26 -10}
set cascode_low {-32 -28}
set band_high {182 198}
set cascode_high {201 205}
set band_left -5
set band_right [expr {$array_right + 2}]

foreach {layer} {m5 m7} {
    rect $layer $band_left [lindex $band_low 0] $band_right [lindex $band_low 1]
    rect $layer $band_left [lindex $band_high 0] $band_right [lindex $band_high 1]
}
rect m6 $band_left [lindex $band_low 0] $band_right [lindex $band_low 1]
rect m4 $band_left [lindex $cascode_low 0] $band_right [lindex $cascode_low 1]

# Column trunks
# The node between input and cascode is one net a side, as in the schematic, so each column
# strings its cells' nodes on Metal3 and buses join the columns above (plus) and below (minus).
set drain_bus_high {187 189}
set drain_bus_low {-20 -18}
set first_core [expr {$cell_height - 5.5}]
set last_core [expr {($rows - 2) * $cell_height - 0.5}]
set column 0
foreach type $columns {
    set x [expr {$column * $cell_width}]
    set xc [expr {$x + $cascode_x}]
    set vss_top [lindex $band_high 1]
    rect m6 [expr {$x - 3.9}] [lindex $band_low 0] [expr {$x + 3.9}] $vss_top
    if {$type ne "dummy"} {
        rect m4 [expr {$xc - 5.0}] [lindex $cascode_low 0] [expr {$xc - 2.6}] [lindex $cascode_high 1]
    }
    switch $type {
        p {
            set y1 $array_bottom
            set y2 [lindex $band_high 1]
            rect m3 [expr {$x + 3.8}] $first_core [expr {$x + 5.4}] [lindex $drain_bus_high 1]
        }
        n {
            set y1 [lindex $band_low 0]
            set y2 $array_top
            rect m3 [expr {$x + 3.8}] [lindex $drain_bus_low 0] [expr {$x + 5.4}] $last_core
        }
        special {
            set y1 -3.5
            set y2 [expr {($rows - 1) * $cell_height + 3.5}]
        }
        default {
            incr column
            continue
        }
    }
    rect m5 [expr {$x - 3.4}] $y1 [expr {$x - 0.5}] $y2
    if {$type ne "special"} {
        # Metal3 and Metal4 beside the gate trunk through the core rows, a third of its resistance
        rect m3 [expr {$x - 3.4}] [expr {$cell_height - 7.3}] [expr {$x - 0.5}] [expr {($rows - 2) * $cell_height + 7.3}]
        rect m4 [expr {$x - 3.4}] [expr {$cell_height - 7.3}] [expr {$x - 0.5}] [expr {($rows - 2) * $cell_height + 7.3}]
    }
    if {$type eq "special"} {
        rect m7 [expr {$xc - 1.5}] $y1 [expr {$xc + 5.1}] [expr {($rows - 2) * $cell_height}]
    } else {
        rect m7 [expr {$xc - 1.5}] $y1 [expr {$xc + 5.1}] $y2
    }
    incr column
}

rect m3 [expr {$cell_width + 3.8}] [lindex $drain_bus_high 0] [expr {$array_right - 20.0}] [lindex $drain_bus_high 1]
rect m3 [expr {2 * $cell_width + 3.8}] [lindex $drain_bus_low 0] [expr {$array_right - 0.0}] [lindex $drain_bus_low 1]

# Special column exits: vg and dump leave the array on Metal3 through the dummy rows
set xs $special_x
set xcs [expr {$xs + $cascode_x}]
set diode_rows [lsearch -all $special diode]
set dump_rows [lsearch -all $special dump]
rect m4 [expr {$xs + 3.6}] [expr {[lindex $diode_rows 0] * $cell_height - 5.5}] [expr {$xs + 5.3}] [expr {[lindex $diode_rows end] * $cell_height - 0.5}]
rect m3 [expr {$xcs + 5.7}] [expr {[lindex $dump_rows 0] * $cell_height - 5.5}] [expr {$xcs + 6.9}] [expr {[lindex $dump_rows end] * $cell_height - 0.5}]

# Metal3 line with a Metal4 bridge over a bus between y1 and y2
proc bridged_line {x1 x2 y_low y_high bus} {
    lassign $bus b1 b2
    rect m3 $x1 $y_low $x2 [expr {$b1 - 1.0}]
    rect m3 $x1 [expr {$b2 + 1.0}] $x2 $y_high
    rect m4 $x1 [expr {$b1 - 2.0}] $x2 [expr {$b2 + 2.0}]
    rect via3 [expr {$x1 + 0.2}] [expr {$b1 - 1.8}] [expr {$x2 - 0.2}] [expr {$b1 - 1.2}]
    rect via3 [expr {$x1 + 0.2}] [expr {$b2 + 1.2}] [expr {$x2 - 0.2}] [expr {$b2 + 1.8}]
}
stack 3 5 [expr {$xs - 3.3}] -3.0 [expr {$xs - 0.6}] 3.0
set top_row_y [expr {($rows - 1) * $cell_height}]
stack 3 5 [expr {$xs - 3.3}] [expr {$top_row_y - 3.0}] [expr {$xs - 0.6}] [expr {$top_row_y + 3.0}]
stack 3 7 [expr {$xcs - 1.0}] -3.0 [expr {$xcs + 3.5}] 3.0

# MIM capacitors above the array
# Four cascode-gate cells on the left and four VG cells on the right, 70 um apart. The top plates
# (TopMetal1) leave by tabs, down to the cascode band on Metal4 or up to the VG bus. The bottom
# plates go to VSS by a Metal5 tab and a TopMetal1 strip on their left down to band A.
set mim_y 245.0
set mim_pitch 70.0
set array_centre [expr {$xs + $cascode_x / 2.0}]
set vg_bus {280 284}
set mim_cell [mim 60 60]
load $top
for {set index 0} {$index < 8} {incr index} {
    set x [expr {$array_centre + ($index - 3.5) * $mim_pitch}]
    place $mim_cell $x $mim_y
    rect m5 [expr {$x - 34.6}] [expr {$mim_y - 25}] [expr {$x - 30.0}] [expr {$mim_y + 25}]
    rect via5 [expr {$x - 34.2}] [expr {$mim_y - 24}] [expr {$x - 32.1}] [expr {$mim_y + 24}]
    rect m6 [expr {$x - 34.6}] [lindex $band_high 0] [expr {$x - 31.5}] [expr {$mim_y + 25}]
    if {$index < 4} {
        rect m6 [expr {$x - 10}] [lindex $cascode_high 0] [expr {$x + 10}] [expr {$mim_y - 29}]
        stack 4 6 [expr {$x - 9}] [lindex $cascode_high 0] [expr {$x + 9}] [lindex $cascode_high 1]
    } else {
        rect m6 [expr {$x - 10}] [expr {$mim_y + 29}] [expr {$x + 10}] [lindex $vg_bus 1]
    }
}
set mim_left [expr {$array_centre - 3.5 * $mim_pitch - 35.0}]
set mim_right [expr {$array_centre + 3.5 * $mim_pitch + 31.0}]
rect m6 $mim_left [lindex $band_high 0] $mim_right [lindex $band_high 1]
rect m4 [expr {$mim_left + 20}] [lindex $cascode_high 0] $band_right [lindex $cascode_high 1]
rect m6 [expr {$xs - 4.0}] [lindex $vg_bus 0] [expr {$mim_right - 20}] [lindex $vg_bus 1]

# vg from the top dummy row of the middle column up to the VG bus
bridged_line [expr {$xs - 3.3}] [expr {$xs - 0.6}] $top_row_y [lindex $vg_bus 1] $drain_bus_high
stack 3 6 [expr {$xs - 3.3}] [lindex $vg_bus 0] [expr {$xs + 0.7}] [lindex $vg_bus 1]

# ---------------------------------------------------------------------------------------------
# DAC, switches and drivers
# Every device has gate contacts at both ends on Metal1 (with one contact only the implant
# misses the far end of the gate) and sends one vertical stub a terminal up to a channel of
# Metal4 tracks above its row, one track a net. Stubs are Metal2 or Metal3, tracks Metal4, and a
# stub meets only its own track through vias, so no two nets can touch. Stub positions from the
# left of a device: gate (Metal3, from the lower bar) 1.4 um outside the first column, bulk
# (Metal2, from the guard ring) 0.7 um outside it, source on the first column, drain on the second.

set stubs {}
set region_options {guard 1 topc 1 botc 1 conn_gates 1 viasrc 0 viadrn 0 viagate 0 doports 0}

proc add_stub {net layer x y} {
    global stubs
    lappend stubs [list $net $layer $x $y]
}

# Gate and bulk stubs of a device whose first column is at "first", centred on y
proc gate_and_bulk {first y h gate bulk} {
    set bar [expr {$y - $h - 0.22}]
    rect m1 $first [expr {$bar - 0.105}] [expr {$first + 0.32}] [expr {$bar + 0.105}]
    rect via1 [expr {$first + 0.06}] [expr {$bar - 0.1}] [expr {$first + 0.26}] [expr {$bar + 0.1}]
    rect m2 [expr {$first - 1.56}] [expr {$bar - 0.1}] [expr {$first + 0.32}] [expr {$bar + 0.1}]
    cut via2 [expr {$first - 1.5}] [expr {$bar - 0.1}] [expr {$first - 1.3}] [expr {$bar + 0.1}]
    add_stub $gate m3 [expr {$first - 1.4}] [expr {$bar - 0.16}]

    rect m1 [expr {$first - 0.85}] [expr {$y - $h + 0.2}] [expr {$first - 0.43}] [expr {$y + $h - 0.1}]
    rect via1 [expr {$first - 0.8}] [expr {$y - $h + 0.3}] [expr {$first - 0.6}] [expr {$y + $h - 0.2}]
    add_stub $bulk m2 [expr {$first - 0.7}] [expr {$y - $h + 0.25}]
}

# Device of the DAC region at (x, y) with its guard ring tied to the bulk. Returns its right edge.
proc region_device {generator cell w l nf x y drain gate source bulk} {
    global top region_options
    device $generator $cell w $w l $l nf $nf {*}$region_options
    load $top
    set pitch [expr {$l + 0.38}]
    set first [expr {$x - $nf * $pitch / 2.0}]
    set last [expr {$first + $nf * $pitch}]
    set h [expr {$w / 2.0}]
    place $cell $x $y
    gate_and_bulk $first $y $h $gate $bulk

    if {$nf == 1} {
        foreach net [list $source $drain] column [list $first $last] {
            rect via1 [expr {$column - 0.1}] [expr {$y - $h + 0.3}] [expr {$column + 0.1}] [expr {$y + $h - 0.12}]
            add_stub $net m2 $column [expr {$y - $h + 0.25}]
        }
    } else {
        # source band below the middle, drain band above
        set low [expr {$y - $h + 0.25}]
        rect m2 [expr {$first - 0.16}] $low [expr {$last + 0.16}] [expr {$y - 0.25}]
        column_vias [expr {($first + $last) / 2.0}] $nf 0 [expr {$low + 0.1}] [expr {$y - 0.35}] $pitch
        rect m2 [expr {$first + $pitch - 0.16}] [expr {$y + 0.25}] [expr {$last - $pitch + 0.16}] [expr {$y + $h - 0.2}]
        column_vias [expr {($first + $last) / 2.0}] $nf 1 [expr {$y + 0.35}] [expr {$y + $h - 0.35}] $pitch
        cut via2 [expr {$first - 0.1}] [expr {$low + 0.06}] [expr {$first + 0.1}] [expr {$low + 0.26}]
        add_stub $source m3 $first $low
        add_stub $drain m2 [expr {$first + $pitch}] [expr {$y + 0.25}]
    }
    return [expr {$last + 0.59}]
}

# Channel above a row: tracks from y_bottom upwards in the order of "nets", with the widths
# given in "wide" (others 0.5 um at 1.2 um pitch). Each track runs only from its first to its
# last stub, or to the points that "reach" lists for its net, to keep its capacitance down.
# Draws every stub of the row to its track and clears the stub list. Returns a dict of
# net -> track centre.
proc channel {nets y_bottom reach {wide {}}} {
    global stubs
    set ends $reach
    foreach stub $stubs {dict lappend ends [lindex $stub 0] [lindex $stub 2]}
    set tracks {}
    set y $y_bottom
    foreach net $nets {
        set width [expr {[dict exists $wide $net] ? [dict get $wide $net] : 0.5}]
        set centre [expr {$y + $width / 2.0}]
        dict set tracks $net $centre
        if {[dict exists $ends $net]} {
            set xs [lsort -real [dict get $ends $net]]
            rect m4 [expr {[lindex $xs 0] - 0.5}] [expr {$centre - $width / 2.0}] [expr {[lindex $xs end] + 0.5}] [expr {$centre + $width / 2.0}]
        }
        set y [expr {$y + $width + 0.7}]
    }
    foreach stub $stubs {
        lassign $stub net layer x y0
        set yt [dict get $tracks $net]
        rect $layer [expr {$x - 0.16}] $y0 [expr {$x + 0.16}] [expr {$yt + 0.16}]
        if {$layer eq "m2"} {
            cut via2 [expr {$x - 0.1}] [expr {$yt - 0.1}] [expr {$x + 0.1}] [expr {$yt + 0.1}]
            rect m3 [expr {$x - 0.16}] [expr {$yt - 0.24}] [expr {$x + 0.16}] [expr {$yt + 0.24}]
        }
        cut via3 [expr {$x - 0.1}] [expr {$yt - 0.1}] [expr {$x + 0.1}] [expr {$yt + 0.1}]
    }
    set stubs {}
    return $tracks
}

# Row of DAC units: one device of two fingers a unit. Sources and the ring are VDD, the gates ib,
# and every drain (the middle diffusion of a unit) has a stub of its own to its branch's track.
proc dac_row {cell units x y branches} {
    global top region_options
    set w 6
    set l 1.5
    set nf [expr {2 * $units}]
    device sg13_hv_pmos $cell w $w l $l nf $nf {*}$region_options
    load $top
    set pitch [expr {$l + 0.38}]
    set first [expr {$x - $nf * $pitch / 2.0}]
    set last [expr {$first + $nf * $pitch}]
    set h [expr {$w / 2.0}]
    place $cell $x $y
    gate_and_bulk $first $y $h ib vdd

    set low [expr {$y - $h + 0.25}]
    rect m2 [expr {$first - 0.16}] $low [expr {$last + 0.16}] [expr {$y - 0.25}]
    column_vias [expr {($first + $last) / 2.0}] $nf 0 [expr {$low + 0.1}] [expr {$y - 0.35}] $pitch
    cut via2 [expr {$first - 0.1}] [expr {$low + 0.06}] [expr {$first + 0.1}] [expr {$low + 0.26}]
    add_stub vdd m3 $first $low

    for {set unit 0} {$unit < $units} {incr unit} {
        set column [expr {$first + (2 * $unit + 1) * $pitch}]
        rect via1 [expr {$column - 0.1}] [expr {$y + 0.35}] [expr {$column + 0.1}] [expr {$y + $h - 0.12}]
        add_stub [lindex $branches $unit] m2 $column [expr {$y + 0.3}]
    }
    return [expr {$last + 0.59}]
}

# Switch and driver sizes, read from the schematic so the two cannot drift apart
set schematic [open [file join $here .. ip pa_core.spice]]
set switch_lines {}
set units {}
foreach line [split [read $schematic] "\n"] {
    if {[regexp {^(XS\w+)\s+(\w+)\s+(\w+)\s+(\w+)\s+(\w+)\s+(sg13_hv_[np]mos)\s+w=([\d.]+)u\s+l=([\d.]+)u} $line -> name d g s b type w l]} {
        lappend switch_lines [list $name $d $g $s $b $type $w $l]
    }
    if {[regexp {^XRCAS\s+(\w+)\s+(\w+)\s+(\w+)\s+rppd\s+w=([\d.]+)u\s+l=([\d.]+)u} $line -> rtop rbottom rbulk rw rl]} {
        set resistor [list $rtop $rbottom $rbulk $rw $rl]
    }
    if {[regexp {^XM(REF|FIX|B\d)\s+(\w+)\s+ib\s+vdd\s+vdd\s+sg13_hv_pmos\s+w=([\d.]+)u} $line -> which drain w]} {
        dict set units $drain [expr {int(round($w / 12.0))}]
    }
}
close $schematic

# Common-centroid plan of the 381 DAC units
# Seven rows of 55 units, the middle one of 51, so the plan is point-symmetric about one unit,
# which the one-unit branch takes. The other slots are taken in symmetric pairs from the centre
# outwards: the reference takes the innermost five pairs, and every later pair goes to the
# branch whose share is furthest behind, so each branch spreads from the centre out like the
# others. No slot is left for a dummy, because a dummy would share the gate and be compared.
set dac_rows 7
set dac_columns 55
set middle_row 3
set middle_short 2
set unit_pitch 3.76
set dac_row_pitch 24.0
set pairs {}
for {set row 0} {$row <= $middle_row} {incr row} {
    for {set column 0} {$column < $dac_columns} {incr column} {
        if {$row == $middle_row && ($column < $middle_short || $column >= ($dac_columns - 1) / 2)} continue
        set dx [expr {($column - ($dac_columns - 1) / 2.0) * $unit_pitch}]
        set dy [expr {($row - $middle_row) * $dac_row_pitch}]
        lappend pairs [list [expr {$dx * $dx + $dy * $dy}] $row $column]
    }
}
set pairs [lsort -real -index 0 $pairs]
set slot [dict create]
dict set slot $middle_row,[expr {($dac_columns - 1) / 2}] branch0
proc take {pair net} {
    global slot dac_rows dac_columns
    lassign $pair distance row column
    dict set slot $row,$column $net
    dict set slot [expr {$dac_rows - 1 - $row}],[expr {$dac_columns - 1 - $column}] $net
}
set index 0
for {set count 0} {$count < [dict get $units ib] / 2} {incr count} {
    take [lindex $pairs $index] ib
    incr index
}
set owed {}
foreach net {fixed branch1 branch2 branch3 branch4 branch5 branch6 branch7} {
    dict set owed $net [expr {[dict get $units $net] / 2}]
}
set total $owed
for {} {$index < [llength $pairs]} {incr index} {
    set best ""
    set share -1.0
    dict for {net left} $owed {
        set ratio [expr {double($left) / [dict get $total $net]}]
        if {$left > 0 && $ratio > $share} {
            set best $net
            set share $ratio
        }
    }
    take [lindex $pairs $index] $best
    dict incr owed $best -1
}

# Switch and driver row, one bit after another, then the fixed branch switch and the cascode
# gate resistor. Driver fingers are at most 4 um and switch fingers 8 um.
set region_left 60.0
set x_cursor $region_left
set row_devices {}
foreach bit {0 1 2 3 4 5 6 7} {
    foreach prefix {STN STP SBN SBP SPN SPP SV SD} {
        lappend row_devices X$prefix$bit
    }
}
lappend row_devices XSFIX
set sizes {}
foreach entry $switch_lines {dict set sizes [lindex $entry 0] [lrange $entry 1 end]}

proc region_fingers {name w} {
    set finger [expr {[regexp {^XS[VD]|^XSFIX} $name] ? 8.0 : 4.0}]
    if {$w <= $finger} {return [list 1 $w]}
    return [list [expr {int(round($w / $finger))}] $finger]
}

set switch_nets {th0 th1 th2 th3 th4 th5 th6 th7 steer0 steer1 steer2 steer3 steer4 steer5 steer6 steer7
    spillb0 spillb1 spillb2 spillb3 spillb4 spillb5 spillb6 spillb7 spill0 spill1 spill2 spill3
    spill4 spill5 spill6 spill7 branch0 branch1 branch2 branch3 branch4 branch5 branch6 branch7
    fixed vdd dump vg vss cascode}
set supply_widths {vdd 2.0 dump 2.0 vg 2.0 vss 2.0 cascode 1.0}
set channel_height 0.0
foreach net $switch_nets {
    set width [expr {[dict exists $supply_widths $net] ? [dict get $supply_widths $net] : 0.5}]
    set channel_height [expr {$channel_height + $width + 0.7}]
}
set switch_channel_top -46.0
set switch_channel_bottom [expr {$switch_channel_top - $channel_height}]
set switch_y [expr {$switch_channel_bottom - 7.0}]

foreach name $row_devices {
    lassign [dict get $sizes $name] d g s b type w l
    lassign [region_fingers $name $w] nf finger
    set pitch [expr {$l + 0.38}]
    set x [expr {$x_cursor + 1.8 + $nf * $pitch / 2.0}]
    set kind [expr {$type eq "sg13_hv_pmos" ? "p" : "n"}]
    set right [region_device $type pa_${kind}_[string map {. p} $finger]_$nf $finger $l $nf $x $switch_y $d $g $s $b]
    set x_cursor [expr {$right + 2.6}]
}

# cascode gate resistor: one pad to VDD, the other to the cascode gate, ring to VSS
lassign $resistor rtop rbottom rbulk rw rl
device rppd pa_rcas w $rw l $rl bar 0
load $top
set half [expr {$rw / 2.0}]
set x [expr {$x_cursor + $half + 4.0}]
set pad [expr {$rl / 2.0 + 0.24}]
place pa_rcas $x $switch_y
add_stub $rtop m2 [expr {$x - 1.0}] [expr {$switch_y + $pad}]
cut via2 [expr {$x + 0.9}] [expr {$switch_y - $pad - 0.1}] [expr {$x + 1.1}] [expr {$switch_y - $pad + 0.1}]
add_stub $rbottom m3 [expr {$x + 1.0}] [expr {$switch_y - $pad - 0.16}]
rect m1 [expr {$x - $half - 0.9}] [expr {$switch_y - 1.1}] [expr {$x - $half - 0.48}] [expr {$switch_y + 1.1}]
rect via1 [expr {$x - $half - 0.85}] [expr {$switch_y - 1.0}] [expr {$x - $half - 0.65}] [expr {$switch_y + 1.0}]
add_stub $rbulk m2 [expr {$x - $half - 0.75}] [expr {$switch_y - 1.05}]
set switch_right [expr {$x + $half + 3.0}]

# DAC rows below the switch row, each with its channel above it
set dac_nets {branch0 branch1 branch2 branch3 branch4 branch5 branch6 branch7 fixed ib vdd}
set dac_widths {vdd 2.0}
set dac_channel_height 0.0
foreach net $dac_nets {
    set width [expr {[dict exists $dac_widths $net] ? [dict get $dac_widths $net] : 0.5}]
    set dac_channel_height [expr {$dac_channel_height + $width + 0.7}]
}
# The verticals that join the channels sit just right of the DAC rows.
set vertical_x [expr {$region_left + $dac_columns * $unit_pitch + 8.0}]
set reach {}
set index 0
foreach net $dac_nets {
    dict set reach $net [expr {$vertical_x + 2.0 * $index}]
    incr index
}
set switch_reach [dict remove $reach ib]
foreach net {th0 th1 th2 th3 th4 th5 th6 th7 vdd} {dict lappend switch_reach $net -2.0}
dict lappend switch_reach vss 0.0
dict lappend switch_reach cascode 10.0
dict lappend switch_reach vg 20.0
dict lappend switch_reach dump 30.0
set switch_tracks [channel $switch_nets $switch_channel_bottom $switch_reach $supply_widths]
set dac_channels {}
set y_top [expr {$switch_y - 6.5}]
for {set row 0} {$row < $dac_rows} {incr row} {
    set channel_bottom [expr {$y_top - $dac_channel_height}]
    set y [expr {$channel_bottom - 5.5}]
    set first 0
    set count $dac_columns
    if {$row == $middle_row} {
        set first $middle_short
        set count [expr {$dac_columns - 2 * $middle_short}]
    }
    set branches {}
    for {set column $first} {$column < $first + $count} {incr column} {lappend branches [dict get $slot $row,$column]}
    set x [expr {$region_left + 1.8 + ($first + $count / 2.0) * $unit_pitch}]
    dac_row pa_dac_row_$count $count $x $y $branches
    lappend dac_channels [channel $dac_nets $channel_bottom $reach $dac_widths]
    set y_top [expr {$y - 5.0}]
}

# Verticals on Metal5 join each net's tracks in every channel
set index 0
foreach net $dac_nets {
    set x [dict get $reach $net]
    set channels $dac_channels
    if {$net ne "ib"} {set channels [linsert $channels 0 $switch_tracks]}
    set ys {}
    foreach tracks $channels {
        set yt [dict get $tracks $net]
        lappend ys $yt
        cut via4 [expr {$x - 0.1}] [expr {$yt - 0.1}] [expr {$x + 0.1}] [expr {$yt + 0.1}]
    }
    set ys [lsort -real $ys]
    rect m5 [expr {$x - 0.3}] [expr {[lindex $ys 0] - 0.3}] [expr {$x + 0.3}] [expr {[lindex $ys end] + 0.3}]
    dict set vertical $net $x
    incr index
}

# Links from the array down to the switch channel, in the gap left of the devices
set jog_vg -38.0
set jog_dump -42.0
set yt [dict get $switch_tracks cascode]
cut via3 9.9 [expr {[lindex $cascode_low 0] + 1.9}] 10.1 [expr {[lindex $cascode_low 0] + 2.1}]
rect m3 9.7 [expr {$yt - 0.3}] 10.3 [expr {[lindex $cascode_low 0] + 2.2}]
cut via3 9.9 [expr {$yt - 0.1}] 10.1 [expr {$yt + 0.1}]

set yt [dict get $switch_tracks vss]
rect m6 0.0 [expr {$yt - 1.0}] 4.0 [lindex $band_low 0]
stack 4 6 0.0 [expr {$yt - 1.0}] 4.0 [expr {$yt + 1.0}]

set yt [dict get $switch_tracks vg]
bridged_line [expr {$xs - 3.3}] [expr {$xs - 0.6}] [expr {$jog_vg - 1.0}] -2.0 $drain_bus_low
rect m3 19.0 [expr {$jog_vg - 1.0}] [expr {$xs - 0.6}] [expr {$jog_vg + 1.0}]
rect m3 19.0 [expr {$yt - 1.0}] 21.0 [expr {$jog_vg + 1.0}]
cut via3 19.3 [expr {$yt - 0.7}] 20.7 [expr {$yt + 0.7}]

set yt [dict get $switch_tracks dump]
bridged_line [expr {$xcs + 0.5}] [expr {$xcs + 3.0}] [expr {$jog_dump - 1.0}] -2.0 $drain_bus_low
rect m3 29.0 [expr {$jog_dump - 1.0}] [expr {$xcs + 3.0}] [expr {$jog_dump + 1.0}]
rect m3 29.0 [expr {$yt - 1.0}] 31.0 [expr {$jog_dump + 1.0}]
cut via3 29.3 [expr {$yt - 0.7}] 30.7 [expr {$yt + 0.7}]

# Ports, on metal in the top cell
set mid [expr {$array_centre}]
label_port outp m7 [expr {$mid - 1}] 189 [expr {$mid + 1}] 191
label_port inp m5 [expr {$mid - 1}] 189 [expr {$mid + 1}] 191
label_port outn m7 [expr {$mid - 1}] -19 [expr {$mid + 1}] -17
label_port inn m5 [expr {$mid - 1}] -19 [expr {$mid + 1}] -17
label_port vss m6 [expr {$mid - 1}] -19 [expr {$mid + 1}] -17
label_port vg m3 19.2 [expr {$jog_vg - 0.8}] 20.8 [expr {$jog_vg + 0.8}]
set x [dict get $vertical ib]
set yt [dict get [lindex $dac_channels 0] ib]
label_port ib m5 [expr {$x - 0.25}] [expr {$yt - 1.0}] [expr {$x + 0.25}] [expr {$yt - 0.5}]
foreach net {th0 th1 th2 th3 th4 th5 th6 th7 vdd} {
    set yt [dict get $switch_tracks $net]
    label_port $net m4 -1.8 [expr {$yt - 0.2}] -1.2 [expr {$yt + 0.2}]
}


gds write pa_core.gds
quit -noprompt
