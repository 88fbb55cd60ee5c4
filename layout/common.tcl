# ============================================================================
# common.tcl               Magic setup and drawing helpers of every cell
# ============================================================================

# Drawn in microns about the differential axis (x = 0). Each cell is built
# from one quadrant in local coordinates (u outward from the axis, v away
# from the cell's horizontal centre line) and mirrored into the other three.

set out build/layout

suspendall
tech unlock *
set savedunits [units]
units microns
drc off

gds readonly true
gds rescale false
gds read $env(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_pr/gds/sg13g2_pr.gds

# ----------------------------------------------------------------------------
# Quadrant helpers
# ----------------------------------------------------------------------------

set side 1
set half 1

proc quadrant {x y} {
    global side half
    set side $x
    set half $y
}

proc place {u1 v1 u2 v2} {
    global side half
    set xs [lsort -real [list [expr {$side * $u1}] [expr {$side * $u2}]]]
    set ys [lsort -real [list [expr {$half * $v1}] [expr {$half * $v2}]]]
    box values [lindex $xs 0] [lindex $ys 0] [lindex $xs 1] [lindex $ys 1]
}

proc rect {layer u1 v1 u2 v2} {
    place $u1 $v1 $u2 $v2
    paint $layer
}

proc pin {name layer u1 v1 u2 v2 {class ""} {use ""}} {
    place $u1 $v1 $u2 $v2
    label $name c $layer
    port make
    if {$class ne ""} {
        port class $class
        port use $use
    }
}

# Top of the base via and bar under a kit npn13G2, from its origin: 0.24 um
# below its metal2 emitter pad, as M2.e asks of a 1.85 um pad beside a bar
# wider than 0.39 um, and still over its base strip of metal1 (-1.26 um)
set npn_base_top -1.025

# Kit npn13G2 (one emitter) with its origin at (u, v)
proc npn {u v} {
    global side half
    set orient [dict get {"1 1" 0 "-1 1" h "1 -1" v "-1 -1" 180} "$side $half"]
    getcell npn13G2 $orient child 0 0 parent [expr {$side * $u}]um [expr {$half * $v}]um
}

# gencell puts a device's lower left corner at the box, so centre it by its size
proc device {generator name width height u v args} {
    global side half
    box position [expr {$side * $u - $width / 2.0}]um [expr {$half * $v - $height / 2.0}]um
    magic::gencell sg13g2::$generator $name {*}$args
}

# Write the loaded cell's GDS into build/layout and leave Magic
proc finish {cell} {
    global out savedunits
    select top cell
    select clear
    gds write $out/$cell.gds
    units {*}$savedunits
    quit -noprompt
}

# Via stack centred on (u, v) from metal level `low` up to `high` (1 to 7,
# metal1 to TopMetal2), each level padded to its own minimum
proc via_stack {u v low high} {
    set pads {1 0.4 2 0.4 3 0.4 4 0.4 5 0.45 6 0.82 7 1.0}
    set cuts {1 0.2 2 0.2 3 0.2 4 0.2 5 0.35 6 1.0}
    for {set level $low} {$level <= $high} {incr level} {
        set pad [dict get $pads $level]
        if {$level == 6 && $high == 7} {
            set pad 1.0
        }
        rect m$level [expr {$u - $pad}] [expr {$v - $pad}] [expr {$u + $pad}] [expr {$v + $pad}]
        if {$level < $high} {
            set cut [dict get $cuts $level]
            rect via$level [expr {$u - $cut}] [expr {$v - $cut}] [expr {$u + $cut}] [expr {$v + $cut}]
        }
    }
}
