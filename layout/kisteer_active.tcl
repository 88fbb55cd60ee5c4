# ============================================================================
# kisteer_active.tcl       Top cell: the five leaves and their routes
# ============================================================================

source layout/common.tcl

foreach cell {cb_pairs steer_quad} {
    gds read $out/$cell.gds
}

load kisteer_active -silent

# ----------------------------------------------------------------------------
# Floorplan
# ----------------------------------------------------------------------------

# Leaves stacked on the differential axis, cb_pairs centred on the origin.
# The macro is 100 um wide, so 4 um channels and the supply straps run
# beside the leaves.
set edge       50.0
set quad_y     -69.05

proc leaf {cell y} {
    getcell $cell child 0 0 parent 0um ${y}um
}

leaf cb_pairs 0
leaf steer_quad $quad_y

# ----------------------------------------------------------------------------
# RF routes
# ----------------------------------------------------------------------------

foreach x {-1 1} {
    quadrant $x 1
    set polarity [expr {$x < 0 ? "P" : "N"}]

    # RFIN from the Cp input plates straight out on metal5, 24 um by 4 um
    rect m5 26.0 -2.0 $edge 2.0
    pin RFIN_$polarity m5 [expr {$edge - 1.0}] -2.0 $edge 2.0

    # collector bars out to the edge on metal2
    foreach {port v} {CA 30.9 CB -30.9} {
        rect m2 26.0 [expr {$v - 0.8}] $edge [expr {$v + 0.8}]
        pin $port\_$polarity m2 [expr {$edge - 1.0}] [expr {$v - 0.8}] $edge [expr {$v + 0.8}]
    }

    # emitter stubs on TopMetal2 to the quad's collector bars: B straight
    # down from its own strap to the upper row, A just outside pair B's
    # plate and the quad's rows, so that neither runs over the other's emitter
    set bar_a [expr {$quad_y + 15.6}]
    set bar_b [expr {$quad_y + 24.6}]
    via_stack 25.4 3.5 6 7
    rect m7 24.4 2.5 30.0 4.5
    rect m7 28.0 [expr {$bar_a - 1.0}] 30.0 4.5
    via_stack 20.15 -28.0 6 7
    rect m7 19.15 [expr {$bar_b - 1.0}] 21.15 -27.0
}
quadrant 1 1

finish kisteer_active
