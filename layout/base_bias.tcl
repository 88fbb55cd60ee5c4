# ============================================================================
# base_bias.tcl            Layout of the VB divider, keeper and decoupling
# ============================================================================

source layout/common.tcl

load base_bias -silent

# Kit device centred on (u, v), turned by angle; gencell leaves the new
# instance selected with the box on its drawn extent
proc put {generator name u v angle args} {
    box values 0 0 0 0
    magic::gencell sg13g2::$generator $name {*}$args
    if {$angle != 0} {
        rotate $angle
    }
    lassign [box values] x1 y1 x2 y2
    move to [expr {$u - ($x2 - $x1) / 2.0}]um [expr {$v - ($y2 - $y1) / 2.0}]um
}

# Via stack from metal1 at (u, v) up to the named metal
proc stack {u v top} {
    foreach via {via1 via2 via3 via4} metal {m2 m3 m4 m5} {
        rect $via [expr {$u - 0.15}] [expr {$v - 0.15}] [expr {$u + 0.15}] [expr {$v + 0.15}]
        rect $metal [expr {$u - 0.3}] [expr {$v - 0.3}] [expr {$u + 0.3}] [expr {$v + 0.3}]
        if {$metal eq $top} {
            return
        }
    }
}

quadrant 1 1

# ----------------------------------------------------------------------------
# Floorplan
# ----------------------------------------------------------------------------

set edge       38.0
set rail       2.4
set cap_size   35.0
set cap_plate  [expr {$cap_size + 1.2}]
set cap_u      [expr {1.5 + $cap_plate / 2.0}]
set cap_low    [expr {$rail + 0.8}]
set cap_gap    0.6
set cap_v      [list [expr {$cap_low + $cap_plate / 2.0}] [expr {$cap_low + 1.5 * $cap_plate + $cap_gap}]]
set cap_top    [expr {$cap_low + 2.0 * $cap_plate + $cap_gap}]

# keeper array: 22 rhigh segments of 65 um across the cell
set keeper_v   [expr {$cap_top + 2.0}]
set keeper_pitch 0.86
set head       32.74
set jump_u     33.6
set track_u    34.5

# upper row: rppd divider array on the axis, switches and inverter beside it
set row_v      105.0
set divider_pitch 2.36
set top_v      [expr {$row_v + 7.8}]
set height     [expr {$top_v + $rail}]

# ----------------------------------------------------------------------------
# Decoupling, four cap_cmim about the axis
# ----------------------------------------------------------------------------

set count 0
foreach v $cap_v {
    foreach x {-1 1} {
        put cap_cmim C[incr count] [expr {$x * $cap_u}] $v 0 w $cap_size l $cap_size wmax $cap_size lmax $cap_size
    }
}

# Top plates joined to the VB strap along their whole inner edge, because
# shorter arms leave TopMetal1 notches under its 1.64 um rule; bottom plates
# joined between the rows and above the array, over the VB spine
set plate_end  [expr {$cap_size / 2.0 - 0.2}]
foreach x {-1 1} {
    rect m6 [expr {$x * 1.0}] [expr {[lindex $cap_v 0] - $plate_end}] [expr {$x * 2.5}] [expr {[lindex $cap_v 1] + $plate_end}]
    rect m5 [expr {$x * 1.5}] [expr {$cap_low + $cap_plate - 0.1}] [expr {$x * ($cap_u + $cap_plate / 2.0)}] [expr {$cap_low + $cap_plate + $cap_gap + 0.1}]
}
rect m5 -[expr {$cap_u + $cap_plate / 2.0}] [expr {$cap_top - 0.2}] [expr {$cap_u + $cap_plate / 2.0}] [expr {$cap_top + 1.0}]

# VB in the gap: metal4 spine, metal5 strip and TopMetal1 strap
rect m6 -1.5 0.6 1.5 [expr {$cap_top - 1.5}]
rect m5 -0.9 0.6 0.9 [expr {$cap_top - 0.6}]
for {set v 1.6} {$v < $cap_top - 2.0} {set v [expr {$v + 4.0}]} {
    rect via5 -0.6 [expr {$v - 0.6}] 0.6 [expr {$v + 0.6}]
    rect via4 -0.3 [expr {$v - 0.3}] 0.3 [expr {$v + 0.3}]
}
rect m4 -0.5 0 0.5 [expr {$row_v - 4.1}]

# ----------------------------------------------------------------------------
# Keeper, rhigh serpentine
# ----------------------------------------------------------------------------

# Slot 0 and 21 are dummies. The upper leg takes three slots spread through
# the array, the lower leg the other seventeen.
set upper      {4 11 17}
set lower      {20 19 18 16 15 14 13 12 10 9 8 7 6 5 3 2 1}
for {set k 0} {$k < 22} {incr k} {
    put rhigh RK$k 0 [expr {$keeper_v + $k * $keeper_pitch}] 90 w 0.5 l 65 bar 0 guard 0 vias 0
}

proc slot_v {k} {
    expr {$::keeper_v + $k * $::keeper_pitch}
}

# head pad outward to u on metal1
proc stub {k x u} {
    set v [slot_v $k]
    rect m1 [expr {$x * ($::head - 0.15)}] [expr {$v - 0.23}] [expr {$x * ($u + 0.3)}] [expr {$v + 0.23}]
}

# Links of a chain from its first slot, entered on side x; adjacent slots
# join on metal1 at the heads, a jump over the other leg on metal2, and the
# upper leg's links on metal3 outside
proc chain {slots x layer} {
    for {set i 0} {$i < [llength $slots] - 1} {incr i} {
        set x [expr {-$x}]
        set a [lindex $slots $i]
        set b [lindex $slots [expr {$i + 1}]]
        if {$layer eq "m3"} {
            foreach k [list $a $b] {
                stub $k $x $::track_u
                stack [expr {$x * $::track_u}] [slot_v $k] m3
            }
            rect m3 [expr {$x * ($::track_u - 0.3)}] [slot_v $a] [expr {$x * ($::track_u + 0.3)}] [slot_v $b]
        } elseif {abs($a - $b) == 1} {
            rect m1 [expr {$x * ($::head - 0.15)}] [slot_v $a] [expr {$x * ($::head + 0.15)}] [slot_v $b]
        } else {
            foreach k [list $a $b] {
                stub $k $x $::jump_u
                stack [expr {$x * $::jump_u}] [slot_v $k] m2
            }
            rect m2 [expr {$x * ($::jump_u - 0.15)}] [slot_v $a] [expr {$x * ($::jump_u + 0.15)}] [slot_v $b]
        }
    }
}

# upper leg from VCC on the left, lower leg from VB on the right
chain $upper -1 m3
chain $lower 1 m1

# VCC end to the supply strap
stub 4 -1 $track_u
stack -$track_u [slot_v 4] m3
rect m3 -[expr {$track_u + 0.3}] [expr {[slot_v 4] - 0.3}] -35.2 [expr {[slot_v 4] + 0.3}]

# VB ends on the right, joined on metal3 and taken to the spine on metal4
foreach k {17 20} {
    stub $k 1 $track_u
    stack $track_u [slot_v $k] m3
}
rect m3 [expr {$track_u - 0.3}] [slot_v 17] [expr {$track_u + 0.3}] [slot_v 20]
stack $track_u [slot_v 19] m4
rect m4 -0.5 [expr {[slot_v 19] - 0.3}] [expr {$track_u + 0.3}] [expr {[slot_v 19] + 0.3}]

# dummies shorted along their length, the GND end of the lower leg beside
# slot 0, and both taken to the GND strap on the right
foreach k {0 21} {
    set v [slot_v $k]
    rect m1 -[expr {$head + 0.15}] [expr {$v - 0.15}] [expr {$head + 0.15}] [expr {$v + 0.15}]
    stub $k 1 $track_u
    stack $track_u $v m4
    rect m4 $track_u [expr {$v - 0.3}] 37.0 [expr {$v + 0.3}]
}
rect m1 -[expr {$head + 0.15}] [slot_v 0] -[expr {$head - 0.15}] [slot_v 1]

# ----------------------------------------------------------------------------
# Main divider, rppd units on the axis
# ----------------------------------------------------------------------------

# Slot 4 is R1, slots 1 to 3 and 5 to 7 are R2, slots 0 and 8 dummies
set pad 4.34
for {set k 0} {$k < 9} {incr k} {
    put rppd RD$k [expr {($k - 4) * $divider_pitch}] $row_v 0 w 2 l 8.2 bar 0 guard 0 vias 0
}
proc divider_u {k} {
    expr {($k - 4) * $::divider_pitch}
}

# links of R2 on metal1 at the heads, the jump over R1 on metal3 above
foreach {a b y} {1 2 1 2 3 -1 5 6 -1 6 7 1} {
    rect m1 [divider_u $a] [expr {$row_v + $y * $pad - 0.15}] [divider_u $b] [expr {$row_v + $y * $pad + 0.15}]
}
foreach k {3 5} {
    set u [divider_u $k]
    rect via1 [expr {$u - 0.15}] [expr {$row_v + $pad - 0.15}] [expr {$u + 0.15}] [expr {$row_v + $pad + 0.15}]
    rect m2 [expr {$u - 0.3}] [expr {$row_v + $pad - 0.15}] [expr {$u + 0.3}] [expr {$row_v + $pad + 1.2}]
    rect via2 [expr {$u - 0.15}] [expr {$row_v + $pad + 0.75}] [expr {$u + 0.15}] [expr {$row_v + $pad + 1.05}]
}
rect m3 [expr {[divider_u 3] - 0.3}] [expr {$row_v + $pad + 0.6}] [expr {[divider_u 5] + 0.3}] [expr {$row_v + $pad + 1.2}]

# VB: R1 and slot 1 at the lower heads, on metal2, down to the spine
rect m2 [expr {[divider_u 1] - 0.3}] [expr {$row_v - $pad - 0.15}] 0.3 [expr {$row_v - $pad + 0.15}]
foreach k {1 4} {
    set u [divider_u $k]
    rect via1 [expr {$u - 0.15}] [expr {$row_v - $pad - 0.15}] [expr {$u + 0.15}] [expr {$row_v - $pad + 0.15}]
}
rect via2 -0.15 [expr {$row_v - $pad - 0.15}] 0.15 [expr {$row_v - $pad + 0.15}]
rect m3 -0.3 [expr {$row_v - $pad - 0.3}] 0.3 [expr {$row_v - $pad + 0.3}]
rect via3 -0.15 [expr {$row_v - $pad - 0.15}] 0.15 [expr {$row_v - $pad + 0.15}]
rect m4 -0.5 [expr {$row_v - $pad - 0.5}] 0.5 [expr {$row_v - $pad + 0.3}]

# main_top: R1's upper head over the jump to metal3
rect via1 -0.15 [expr {$row_v + $pad - 0.15}] 0.15 [expr {$row_v + $pad + 0.15}]
rect m2 -0.3 [expr {$row_v + $pad - 0.15}] 0.3 [expr {$row_v + $pad + 2.2}]
rect via2 -0.15 [expr {$row_v + $pad + 1.75}] 0.15 [expr {$row_v + $pad + 2.05}]
set main_top_v [expr {$row_v + $pad + 1.9}]
rect m3 -13.0 [expr {$main_top_v - 0.3}] 0.3 [expr {$main_top_v + 0.3}]

# main_bottom: slot 7's lower head down to metal3
set u [divider_u 7]
rect via1 [expr {$u - 0.15}] [expr {$row_v - $pad - 0.15}] [expr {$u + 0.15}] [expr {$row_v - $pad + 0.15}]
rect m2 [expr {$u - 0.3}] [expr {$row_v - $pad - 1.3}] [expr {$u + 0.3}] [expr {$row_v - $pad + 0.15}]
rect via2 [expr {$u - 0.15}] [expr {$row_v - $pad - 1.15}] [expr {$u + 0.15}] [expr {$row_v - $pad - 0.85}]
set main_bottom_v [expr {$row_v - $pad - 1.0}]
rect m3 [expr {$u - 0.3}] [expr {$main_bottom_v - 0.3}] 12.3 [expr {$main_bottom_v + 0.3}]

# dummies shorted along their length and taken up to GND on metal2
foreach k {0 8} {
    set u [divider_u $k]
    rect m1 [expr {$u - 0.25}] [expr {$row_v - $pad - 0.15}] [expr {$u + 0.25}] [expr {$row_v + $pad + 0.15}]
    rect via1 [expr {$u - 0.15}] [expr {$row_v + $pad - 0.15}] [expr {$u + 0.15}] [expr {$row_v + $pad + 0.15}]
    rect m2 [expr {$u - 0.3}] [expr {$row_v + $pad - 0.15}] [expr {$u + 0.3}] [expr {$top_v + 0.6}]
    rect via2 [expr {$u - 0.15}] [expr {$top_v + 0.15}] [expr {$u + 0.15}] [expr {$top_v + 0.45}]
}

# ----------------------------------------------------------------------------
# Switches and inverter
# ----------------------------------------------------------------------------

# Column u of finger boundary k in a device of nf fingers centred on x
proc column {x nf k} {
    expr {$x + ($k - $nf / 2.0) * 0.83}
}

# Strap the given columns on metal3 at height v
proc strap {x nf columns v} {
    foreach k $columns {
        set u [column $x $nf $k]
        rect via2 [expr {$u - 0.1}] [expr {$v - 0.2}] [expr {$u + 0.1}] [expr {$v + 0.2}]
    }
    rect m3 [expr {[column $x $nf [lindex $columns 0]] - 0.15}] [expr {$v - 0.3}] [expr {[column $x $nf [lindex $columns end]] + 0.15}] [expr {$v + 0.3}]
}

# Gate pads joined on metal1 above and below the fingers; the outer columns (sources)
# tied to the guard ring on metal1
proc gates {x nf width} {
    set v [expr {$::row_v + $width / 2.0}]
    foreach y {1 -1} {
        rect m1 [expr {[column $x $nf 0] - 0.1}] [expr {$::row_v + $y * ($width / 2.0 + 0.115)}] [expr {[column $x $nf $nf] + 0.1}] [expr {$::row_v + $y * ($width / 2.0 + 0.325)}]
    }
    foreach {k outward} [list 0 -1 $nf 1] {
        if {$k == $nf && $nf % 2 == 1} {
            continue
        }
        set u [column $x $nf $k]
        rect m1 [expr {min($u, $u + $outward * 0.6)}] [expr {$::row_v - 1.0}] [expr {max($u, $u + $outward * 0.6)}] [expr {$::row_v + 1.0}]
    }
}

set inverter_p -32.5
set inverter_n -27.5
set switch_p   -19.0
set switch_n   16.0

put sg13_hv_pmos M1 $inverter_p $row_v 0 w 8 l 0.45 nf 1 guard 1 viagate 0
put sg13_hv_nmos M2 $inverter_n $row_v 0 w 6 l 0.45 nf 1 guard 1 viagate 0
put sg13_hv_pmos M3 $switch_p $row_v 0 w 10 l 0.45 nf 8 guard 1 viagate 0
put sg13_hv_nmos M4 $switch_n $row_v 0 w 5 l 0.45 nf 2 guard 1 viagate 0
gates $inverter_p 1 8
gates $inverter_n 1 6
gates $switch_p 8 10
gates $switch_n 2 5

# VCC: bus under the PMOS from the left strap, up to each source strap
set vcc_v      [expr {$keeper_v + 21 * $keeper_pitch + 1.6}]
rect m3 -36.8 0 -35.2 [expr {$vcc_v + 0.3}]
rect m3 -36.8 [expr {$vcc_v - 0.3}] -15.0 [expr {$vcc_v + 0.3}]
strap $inverter_p 1 {0} [expr {$row_v - 2.0}]
rect m3 [expr {[column $inverter_p 1 0] - 0.15}] $vcc_v [expr {[column $inverter_p 1 0] + 0.15}] [expr {$row_v - 2.0}]
strap $switch_p 8 {0 2 4 6 8} [expr {$row_v - 2.5}]
rect m3 [expr {$switch_p - 0.3}] $vcc_v [expr {$switch_p + 0.3}] [expr {$row_v - 2.5}]

# GND: sources of the NMOS straps up to the top rail, the inverter's
# stepped left to clear its gate's drop
set ground_u   -29.0
strap $inverter_n 1 {0} [expr {$row_v + 1.5}]
rect m3 [expr {$ground_u - 0.3}] [expr {$row_v + 1.2}] [column $inverter_n 1 0] [expr {$row_v + 1.8}]
rect m3 [expr {$ground_u - 0.3}] [expr {$row_v + 1.2}] [expr {$ground_u + 0.3}] [expr {$top_v + 0.3}]
strap $switch_n 2 {0 2} [expr {$row_v + 1.25}]
rect m3 [expr {[column $switch_n 2 0] - 0.15}] [expr {$row_v + 1.25}] [expr {[column $switch_n 2 0] + 0.15}] [expr {$top_v + 0.3}]

# pd: inverter drains to the gates of M3
strap $inverter_p 1 {1} [expr {$row_v + 2.0}]
strap $inverter_n 1 {1} [expr {$row_v - 1.5}]
set turn_u     -30.2
rect m3 [column $inverter_p 1 1] [expr {$row_v + 1.7}] [expr {$turn_u + 0.3}] [expr {$row_v + 2.3}]
rect m3 [expr {$turn_u - 0.3}] [expr {$row_v - 1.8}] [expr {$turn_u + 0.3}] [expr {$row_v + 2.3}]
rect m3 [expr {$turn_u - 0.3}] [expr {$row_v - 1.8}] -24.2 [expr {$row_v - 1.2}]
set gate_v     [expr {$row_v + 5.0}]
set pd_v       [expr {$gate_v + 0.8}]
rect m3 -24.8 [expr {$row_v - 1.8}] -24.2 [expr {$pd_v + 0.3}]
rect via2 -24.65 [expr {$pd_v - 0.15}] -24.35 [expr {$pd_v + 0.15}]
set pad_u      [expr {$switch_p - 2.905}]
rect m2 -24.8 [expr {$pd_v - 0.3}] [expr {$pad_u + 0.15}] [expr {$pd_v + 0.3}]
rect via1 [expr {$pad_u - 0.1}] [expr {$gate_v + 0.12}] [expr {$pad_u + 0.1}] [expr {$gate_v + 0.32}]
rect m2 [expr {$pad_u - 0.15}] [expr {$gate_v + 0.12}] [expr {$pad_u + 0.15}] [expr {$pd_v + 0.3}]

# main_top: drains of M3 to R1
strap $switch_p 8 {1 3 5 7} [expr {$row_v + 2.5}]
rect m3 [column $switch_p 8 7] [expr {$row_v + 2.2}] -12.7 [expr {$row_v + 2.8}]
rect m3 -13.3 [expr {$row_v + 2.2}] -12.7 [expr {$main_top_v + 0.3}]

# main_bottom: drain of M4 to R2
strap $switch_n 2 {1} [expr {$row_v - 1.25}]
rect m3 11.7 [expr {$main_bottom_v - 0.3}] 12.3 [expr {$row_v - 0.95}]
rect m3 11.7 [expr {$row_v - 1.55}] $switch_n [expr {$row_v - 0.95}]

# PDB: left edge strip, metal4 across the row, down to each gate
set pdb_v      [expr {$top_v - 1.6}]
rect m3 -$edge [expr {$rail + 0.6}] -37.2 [expr {$pdb_v + 0.3}]
rect via3 -37.75 [expr {$pdb_v - 0.15}] -37.45 [expr {$pdb_v + 0.15}]
rect m4 -$edge [expr {$pdb_v - 0.3}] [expr {$switch_n + 0.8}] [expr {$pdb_v + 0.3}]
foreach {u width} [list $inverter_p 8 $inverter_n 6 [expr {$switch_n + 0.415}] 5] {
    set v [expr {$row_v + $width / 2.0 + 0.22}]
    rect via1 [expr {$u - 0.1}] [expr {$v - 0.1}] [expr {$u + 0.1}] [expr {$v + 0.1}]
    rect m2 [expr {$u - 0.15}] [expr {$v - 0.1}] [expr {$u + 0.15}] [expr {$pdb_v + 0.3}]
    rect via2 [expr {$u - 0.15}] [expr {$pdb_v - 0.15}] [expr {$u + 0.15}] [expr {$pdb_v + 0.15}]
    rect m3 [expr {$u - 0.25}] [expr {$pdb_v - 0.3}] [expr {$u + 0.25}] [expr {$pdb_v + 0.3}]
    rect via3 [expr {$u - 0.15}] [expr {$pdb_v - 0.15}] [expr {$u + 0.15}] [expr {$pdb_v + 0.15}]
}

# ----------------------------------------------------------------------------
# Rails and the GND strap on the right
# ----------------------------------------------------------------------------

rect m3 -$edge 0 $edge $rail
rect m3 -$edge $top_v $edge $height
rect m4 36.2 [expr {$cap_low}] 37.6 [expr {$height - 0.3}]
for {set v [expr {$cap_low + 1.0}]} {$v < $cap_top - 1.0} {set v [expr {$v + 3.0}]} {
    rect via4 36.6 [expr {$v - 0.3}] 37.2 [expr {$v + 0.3}]
}
rect via3 36.6 [expr {$top_v + 0.6}] 37.2 [expr {$top_v + 1.2}]

pin VCC m3 -2.0 0 2.0 $rail
pin GND m3 -2.0 $top_v 2.0 $height
pin VB  m4 -0.5 0 0.5 0.5
pin PDB m3 -$edge [expr {$rail + 0.6}] -37.2 [expr {$rail + 1.6}]

finish base_bias
