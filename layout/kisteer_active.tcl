# ============================================================================
# kisteer_active.tcl       Top cell: the five leaves and their routes
# ============================================================================

source layout/common.tcl

foreach cell {cb_pairs steer_quad ctrl_driver base_bias bias_gen} {
    gds read $out/$cell.gds
}

load kisteer_active -silent

# ----------------------------------------------------------------------------
# Floorplan
# ----------------------------------------------------------------------------

# Leaves stacked on the differential axis, cb_pairs centred on the origin,
# from the top: base_bias on cb_pairs's VB end, cb_pairs, steer_quad under
# pair B, ctrl_driver, bias_gen. The macro is 100 um wide, so the channels
# and the supply straps run beside the leaves.
set edge       50.0
set top        158.0
set base_y     39.4
set quad_y     -69.05
set driver_y   -197.88
set bias_y     [expr {$driver_y - 72.0}]
set bottom     [expr {$bias_y - 4.12}]

proc leaf {cell y} {
    getcell $cell child 0 0 parent 0um ${y}um
}

leaf base_bias  $base_y
leaf cb_pairs   0
leaf steer_quad $quad_y
leaf ctrl_driver $driver_y
leaf bias_gen   $bias_y

# leaf edges and rails in the top's coordinates
set quad_low     [expr {$quad_y - 17.03}]
set driver_high  [expr {$driver_y + 107.8}]
set bias_high    [expr {$bias_y + 64.0}]

# ----------------------------------------------------------------------------
# RF routes
# ----------------------------------------------------------------------------

foreach x {-1 1} {
    quadrant $x 1
    set polarity [expr {$x < 0 ? "P" : "N"}]

    # RFIN from the Cp input plates straight out on metal5, 23 um by 6 um
    rect m5 26.0 -3.0 $edge 3.0
    pin RFIN_$polarity m5 [expr {$edge - 1.0}] -3.0 $edge 3.0 input signal

    # collector bars out to the edge on metal2
    foreach {port v} {CA 30.9 CB -30.9} {
        rect m2 26.0 [expr {$v - 0.8}] $edge [expr {$v + 0.8}]
        pin $port\_$polarity m2 [expr {$edge - 1.0}] [expr {$v - 0.8}] $edge [expr {$v + 0.8}] output signal
    }

    # emitter stubs on TopMetal2 to the quad's collector bars: B straight
    # down from its own strap to the upper row, A just outside pair B's
    # plate and the quad's rows, so that neither runs over the other's emitter
    set bar_a [expr {$quad_y + 15.6}]
    set bar_b [expr {$quad_y + 24.6}]
    via_stack 25.4 3.5 6 7
    rect m7 24.4 2.5 32.5 4.5
    rect m7 30.5 [expr {$bar_a - 1.0}] 32.5 4.5
    via_stack 20.15 -28.0 6 7
    rect m7 19.15 [expr {$bar_b - 1.0}] 21.15 -27.0

    # steering lines, a mirrored pair from the driver's metal5 up to the
    # quad's TopMetal1
    via_stack 3.0 -88.0 5 6
    rect m5 2.5 $driver_high 3.5 -88.0
    rect m6 2.18 -88.0 3.82 $quad_low
}
quadrant 1 1

# ----------------------------------------------------------------------------
# VB
# ----------------------------------------------------------------------------

# cb_pairs's metal4 VB line on the axis runs on into base_bias's pin
rect m4 -0.2 34.0 0.2 [expr {$base_y + 0.6}]

# ----------------------------------------------------------------------------
# Enables, driver to quad
# ----------------------------------------------------------------------------

foreach {from to level} {-10.0 -3.445 -88.8 -12.0 3.3 -87.3} {
    rect m3 [expr {$from - 0.2}] $driver_high [expr {$from + 0.2}] [expr {$level + 0.2}]
    rect m3 [expr {min($from, $to) - 0.2}] [expr {$level - 0.2}] [expr {max($from, $to) + 0.2}] [expr {$level + 0.2}]
    rect via2 [expr {$to - 0.1}] [expr {$level - 0.1}] [expr {$to + 0.1}] [expr {$level + 0.1}]
    rect m2 [expr {$to - 0.15}] [expr {$level - 0.15}] [expr {$to + 0.15}] $quad_low
}

# ----------------------------------------------------------------------------
# Bias lines and power-down, driver to bias_gen and the channels
# ----------------------------------------------------------------------------

# In the gap between ctrl_driver and bias_gen each line drops on metal3
# from its pins to a metal4 track of its own. NB_TAIL climbs the outer
# left channel to the quad, PDB the inner one to base_bias.
set track [dict create PDB [expr {$driver_y - 1.12}] NB_EF [expr {$driver_y - 2.62}] \
    NB_LS [expr {$driver_y - 4.12}] NB_TAIL [expr {$driver_y - 6.62}]]
set outer_channel -44.5
set inner_channel -43.0
set right_channel 43.5

proc drop {u from to} {
    rect m3 [expr {$u - 0.3}] [expr {min($from, $to) - 0.3}] [expr {$u + 0.3}] [expr {max($from, $to) + 0.3}]
    rect via3 [expr {$u - 0.1}] [expr {$to - 0.1}] [expr {$u + 0.1}] [expr {$to + 0.1}]
}

proc run {u1 u2 v} {
    rect m4 [expr {min($u1, $u2) - 0.3}] [expr {$v - 0.3}] [expr {max($u1, $u2) + 0.3}] [expr {$v + 0.3}]
}

foreach {name driver_u bias_u} {PDB -35.5 14.0 NB_EF -34.5 -6.0 NB_LS 35.5 0.0} {
    set v [dict get $track $name]
    drop $driver_u $driver_y $v
    drop $bias_u $bias_high $v
    run $driver_u $bias_u $v
}
set v [dict get $track PDB]
run $inner_channel -35.5 $v
rect m4 [expr {$inner_channel - 0.3}] $v [expr {$inner_channel + 0.3}] [expr {$base_y + 3.8}]
rect via3 [expr {$inner_channel - 0.1}] [expr {$base_y + 3.4}] [expr {$inner_channel + 0.1}] [expr {$base_y + 3.6}]
rect m3 [expr {$inner_channel - 0.3}] [expr {$base_y + 3.2}] -37.6 [expr {$base_y + 3.8}]

set v [dict get $track NB_TAIL]
drop -35.0 $bias_high $v
run $outer_channel -35.0 $v
set tail_v [expr {$quad_y + 7.5}]
rect m4 [expr {$outer_channel - 0.3}] $v [expr {$outer_channel + 0.3}] $tail_v
via_stack $outer_channel $tail_v 4 5
rect m5 $outer_channel [expr {$tail_v - 0.25}] -40.3 [expr {$tail_v + 0.25}]

# IREF: the macro's pin under bias_gen, and on up the right channel to the
# quad's trickle sinks
set iref_v [expr {$bottom + 2.0}]
rect m3 -30.3 $bottom -29.7 [expr {$bias_y + 0.6}]
rect via3 -30.1 [expr {$iref_v - 0.1}] -29.9 [expr {$iref_v + 0.1}]
run -30.0 $right_channel $iref_v
set reference_v [expr {$quad_y + 8.775}]
rect m4 [expr {$right_channel - 0.3}] $iref_v [expr {$right_channel + 0.3}] $reference_v
via_stack $right_channel $reference_v 4 5
rect m5 40.3 [expr {$reference_v - 0.25}] $right_channel [expr {$reference_v + 0.25}]
pin IREF m3 -30.3 $bottom -29.7 [expr {$bottom + 1.0}] input signal

# CMOS inputs straight out of the driver's left edge
foreach {name v} {CTRL 27.6 PD 28.6 ECO 29.6} {
    set v [expr {$driver_y + $v}]
    rect m3 -$edge [expr {$v - 0.2}] -37.6 [expr {$v + 0.2}]
    pin $name m3 -$edge [expr {$v - 0.2}] [expr {1.0 - $edge}] [expr {$v + 0.2}] input signal
}

# ----------------------------------------------------------------------------
# Supplies
# ----------------------------------------------------------------------------

# VCC on TopMetal2 down the left edge, GND down the right edge and along
# the top, each rail of a leaf carried out to its strap on metal3
set strap 48.0
rect m7 -$edge $bottom [expr {4.0 - $edge}] $top
rect m7 [expr {$edge - 4.0}] $bottom $edge $top
rect m7 -2.5 [expr {$top - 3.0}] $edge $top

foreach {v low high} [list \
        38.4 37.4 39.4 \
        -38.4 -39.4 -37.4 \
        [expr {$driver_y + 2.45}] [expr {$driver_y + 1.2}] [expr {$driver_y + 3.7}] \
        [expr {$bias_y + 62.0}] [expr {$bias_y + 61.0}] [expr {$bias_y + 63.0}]] {
    rect m3 -$strap $low -35.0 $high
    via_stack -$strap $v 3 7
}
foreach {v low high} [list \
        [expr {$base_y + 113.7}] [expr {$base_y + 112.6}] [expr {$base_y + 114.8}] \
        [expr {$quad_y - 16.5}] [expr {$quad_y - 17.0}] [expr {$quad_y - 16.0}] \
        [expr {$driver_y + 104.85}] [expr {$driver_y + 103.6}] [expr {$driver_y + 106.1}] \
        [expr {$bias_y + 1.9}] [expr {$bias_y + 0.9}] [expr {$bias_y + 2.9}]] {
    rect m3 35.0 $low $strap $high
    via_stack $strap $v 3 7
}

# cb_pairs's ground bridge up to the top on a TopMetal2 spine
via_stack 0 0 5 7
rect m7 -2.5 -1.0 2.5 $top

foreach {name class use u1 u2} [list \
        VCC inout power -$edge [expr {4.0 - $edge}] \
        GND inout ground [expr {$edge - 4.0}] $edge] {
    pin $name m7 $u1 [expr {$top - 1.0}] $u2 $top $class $use
    pin $name m7 $u1 $bottom $u2 [expr {$bottom + 1.0}] $class $use
}

# ----------------------------------------------------------------------------
# Abstract
# ----------------------------------------------------------------------------

property LEFsymmetry "X Y"
select top cell
lef write $out/kisteer_active.lef -hide
set handle [open $out/kisteer_active.lef r]
set abstract [read $handle]
close $handle
set handle [open $out/kisteer_active.lef w]
puts $handle "# Generated by layout/kisteer_active.tcl (make layout) from the drawn kisteer_active; do not edit"
puts -nonewline $handle $abstract
close $handle

finish kisteer_active
