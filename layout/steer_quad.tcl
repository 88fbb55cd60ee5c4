# ============================================================================
# steer_quad.tcl           Layout of the steering quad and tail mirror
# ============================================================================

source layout/common.tcl

load steer_quad -silent

# quad rows on the pairs' pitch, four kit devices a side
set pitch      6.7
set row_start  5.5
set row_end    [expr {$row_start + 3 * $pitch}]

# sg13_hv_nmos unit, 4 fingers of 6 um, centred on (u, v): drains at the
# outer and middle columns, sources between them, gate contacts on one end
set unit_pitch 4.4
set columns    {-1.66 -0.83 0 0.83 1.66}
set drains     {-1.66 0 1.66}
set sources    {-0.83 0.83}

# Trickle sink, one finger 0.3 um wide and 4 um long, centred on (u, v);
# its ends are at u -2.19 and +2.19 and its gate strap is above it
proc trickle {name u v} {
    set count [incr ::units]
    box position [expr {$u - 2.34}]um [expr {$v - 0.425}]um
    magic::gencell sg13g2::sg13_hv_nmos $name$count w 0.3 l 4 nf 1 topc 1 botc 0 viagate 0
    foreach end {-2.19 2.19} {
        box values [expr {$u + $end - 0.15}]um [expr {$v - 0.45}]um [expr {$u + $end + 0.15}]um [expr {$v + 0.01}]um
        paint m1
    }
}

proc unit {name u v gate} {
    global side
    set count [incr ::units]
    box position [expr {$side * $u - 1.81}]um [expr {$v - 3.275}]um
    if {$gate eq "top"} {
        magic::gencell sg13g2::sg13_hv_nmos $name$count w 6 l 0.45 nf 4 topc 1 botc 0 viagate 0
    } else {
        magic::gencell sg13g2::sg13_hv_nmos $name$count w 6 l 0.45 nf 4 topc 0 botc 1 viagate 0
    }
}
set units 0

# Strap chosen columns of a unit at height v on metal3
proc strap {u v columns} {
    foreach column $columns {
        rect via2 [expr {$u + $column - 0.1}] [expr {$v - 0.2}] [expr {$u + $column + 0.1}] [expr {$v + 0.2}]
    }
    rect m3 [expr {$u + [lindex $columns 0] - 0.15}] [expr {$v - 0.3}] [expr {$u + [lindex $columns end] + 0.15}] [expr {$v + 0.3}]
}

# Metal4 riser at u from v1 to v2, with a via3 at each end
proc riser {u v1 v2} {
    rect m4 [expr {$u - 0.2}] [expr {min($v1, $v2) - 0.3}] [expr {$u + 0.2}] [expr {max($v1, $v2) + 0.3}]
    foreach v [list $v1 $v2] {
        rect via3 [expr {$u - 0.1}] [expr {$v - 0.1}] [expr {$u + 0.1}] [expr {$v + 0.1}]
    }
}

# Rows, buses and rails, bottom to top
set ground_v   -16.5
set switch_v   -11.5
set mirror_v   0.0
set quad_a_v   14.0
set quad_b_v   23.0
set trickle_v  8.5
set drop_u     41.0

# Tail and source buses run as mirrored pairs: on each half the net of that
# half's polarity (P left, N right) takes the first level, and each pair
# crosses over at the axis
set buses      {TAIL {4.6 6.0} SF {-4.1 -5.1} SB {-6.1 -7.1}}

proc bus {name polarity} {
    global side buses
    set own [expr {$side < 0 ? "P" : "N"}]
    lindex [dict get $buses $name] [expr {$polarity eq $own ? 0 : 1}]
}

# mirror units from the axis outward, left half; the right half swaps P and N
set order      {NF PF NB PB NF PF NB PB}

foreach x {-1 1} {
    quadrant $x 1
    set polarity [expr {$x < 0 ? "P" : "N"}]

    # quad rows: B above A, each four kit devices; B faces pair B
    foreach {row v} [list A $quad_a_v B $quad_b_v] {
        for {set k 0} {$k < 4} {incr k} {
            set u [expr {$row_start + $k * $pitch}]
            npn $u $v
            rect via1 [expr {$u - 0.8}] [expr {$v + 1.01}] [expr {$u + 0.8}] [expr {$v + 1.25}]
            rect via1 [expr {$u - 0.8}] [expr {$v - 1.26}] [expr {$u + 0.8}] [expr {$v + $npn_base_top}]
            rect via2 [expr {$u - 0.5}] [expr {$v - 0.5}] [expr {$u + 0.5}] [expr {$v + 0.5}]
        }
        rect m2 [expr {$row_start - 0.925}] [expr {$v + 1.01}] [expr {$row_end + 0.925}] [expr {$v + 2.2}]
        rect m2 0 [expr {$v - 2.2}] [expr {$row_end + 0.975}] [expr {$v + $npn_base_top}]

        # collector up to the TopMetal2 stub from the pair's emitter; row A's
        # bar runs on past the rows to meet its stub outside them
        set stub [dict get {A 31.5 B 20.15} $row]
        if {$row eq "A"} {
            rect m2 [expr {$row_end + 0.9}] [expr {$v + 1.01}] [expr {$stub + 0.5}] [expr {$v + 2.2}]
        }
        via_stack $stub [expr {$v + 1.6}] 2 7
        pin E$row\_$polarity m7 [expr {$stub - 0.5}] [expr {$v + 1.1}] [expr {$stub + 0.5}] [expr {$v + 2.1}]
    }

    # emitters of both rows to the tail, dropped at the outer end on metal4
    for {set k 0} {$k < 4} {incr k} {
        set u [expr {$row_start + $k * $pitch}]
        rect m3 [expr {$u - 0.5}] [expr {$quad_a_v - 0.5}] [expr {$u + 0.5}] [expr {$quad_b_v + 0.5}]
    }
    rect m3 [expr {$row_start - 0.5}] [expr {$quad_a_v - 0.5}] [expr {$drop_u + 0.3}] [expr {$quad_a_v + 0.5}]
    riser $drop_u $quad_a_v [bus TAIL $polarity]

    # tail mirror units with a dummy at the end
    for {set k 1} {$k <= 8} {incr k} {
        set kind [lindex $order [expr {$k - 1}]]
        if {$x > 0} {
            set kind [string map {P N N P} [string index $kind 0]][string index $kind 1]
        }
        set u [expr {($k - 0.5) * $unit_pitch}]
        unit M$kind $u $mirror_v top
        strap $u [expr {$mirror_v + 1.6}] $drains
        strap $u [expr {$mirror_v - 2.0}] $sources
        riser $u [expr {$mirror_v + 1.6}] [bus TAIL [string index $kind 0]]
        riser $u [expr {$mirror_v - 2.0}] [bus S[string index $kind 1] [string index $kind 0]]
    }
    set u [expr {8.5 * $unit_pitch}]
    unit MDUMMY $u $mirror_v top
    strap $u [expr {$mirror_v - 2.0}] $columns
    riser $u [expr {$mirror_v - 2.0}] $ground_v
    rect m1 [expr {$u - 1.5}] [expr {$mirror_v + 3.02}] [expr {$u + 2.55}] [expr {$mirror_v + 3.23}]
    rect m1 [expr {$u + 2.05}] [expr {$mirror_v + 2.825}] [expr {$u + 2.65}] [expr {$mirror_v + 3.425}]
    rect m2 [expr {$u + 2.05}] [expr {$mirror_v + 2.825}] [expr {$u + 2.65}] [expr {$mirror_v + 3.425}]
    rect via1 [expr {$u + 2.2}] [expr {$mirror_v + 2.975}] [expr {$u + 2.5}] [expr {$mirror_v + 3.275}]
    rect via2 [expr {$u + 2.2}] [expr {$mirror_v + 2.975}] [expr {$u + 2.5}] [expr {$mirror_v + 3.275}]
    rect m3 [expr {$u + 2.05}] [expr {$mirror_v + 2.825}] [expr {$u + 2.65}] [expr {$mirror_v + 3.425}]
    riser [expr {$u + 2.35}] [expr {$mirror_v + 3.125}] $ground_v

    # source switches: F next to the axis, B outside it; the drain riser is
    # moved off the unit's centre, where the mirror unit above drops to its bus
    foreach {k kind gate} {1 F top 2 B bottom} {
        set u [expr {($k - 0.5) * $unit_pitch}]
        unit MS$kind $u $switch_v $gate
        strap $u [expr {$switch_v + 1.6}] $drains
        strap $u [expr {$switch_v - 2.0}] $sources
        riser [expr {$u - 1.2}] [expr {$switch_v + 1.6}] [bus S$kind $polarity]
        riser $u [expr {$switch_v - 2.0}] $ground_v
    }
}

# power-down trickle sinks on the NB_REF line: the tail pair in the band
# under the quad rows, SEL_A on the axis between them, SEL_B above the rows
foreach x {-1 1} {
    quadrant $x 1
    set polarity [expr {$x < 0 ? "P" : "N"}]
    set tail [bus TAIL $polarity]
    trickle MKT$polarity [expr {$x * 8.0}] $trickle_v
    rect m2 5.66 [expr {$tail - 0.3}] 5.96 [expr {$trickle_v + 0.05}]
    rect via2 5.71 [expr {$tail - 0.2}] 5.91 [expr {$tail + 0.2}]
    rect m2 10.04 [expr {$trickle_v - 0.45}] 10.64 [expr {$trickle_v + 0.05}]
    rect via2 10.24 [expr {$trickle_v - 0.3}] 10.44 [expr {$trickle_v - 0.1}]
    rect m3 10.09 [expr {$trickle_v - 0.45}] 10.59 [expr {$trickle_v + 0.05}]
    riser 10.34 [expr {$trickle_v - 0.2}] $ground_v
}
quadrant 1 1
set top_v [expr {$quad_b_v + 5.0}]
foreach {v bar} [list $trickle_v $quad_a_v $top_v $quad_b_v] {
    trickle MKS 0 $v
    rect m2 -2.34 [expr {min($v - 0.25, $bar - 1.6)}] -2.04 [expr {max($v + 0.05, $bar - 1.6)}]
    rect m2 -0.3 [expr {$v - 0.25}] 2.34 [expr {$v + 0.05}]
    rect via2 -0.2 [expr {$v - 0.2}] 0.2 [expr {$v}]
    rect m3 -0.3 [expr {$v - 0.3}] 0.3 [expr {$v + 0.1}]
    rect via3 -0.1 [expr {$v - 0.2}] 0.1 [expr {$v}]
}
rect m4 -0.2 [expr {$ground_v - 0.3}] 0.2 [expr {$top_v + 0.1}]
rect via3 -0.1 [expr {$ground_v - 0.1}] 0.1 [expr {$ground_v + 0.1}]

# NB_REF: metal1 across the band, metal3 up to the sink above the rows
rect m1 -9.98 [expr {$trickle_v + 0.195}] 9.98 [expr {$trickle_v + 0.355}]
foreach v [list $trickle_v $top_v] {
    rect m1 -1.2 [expr {$v + 0.195}] -0.8 [expr {$v + 0.6}]
    rect via1 -1.1 [expr {$v + 0.3}] -0.9 [expr {$v + 0.5}]
    rect m2 -1.25 [expr {$v + 0.25}] -0.75 [expr {$v + 0.65}]
    rect via2 -1.1 [expr {$v + 0.35}] -0.9 [expr {$v + 0.55}]
}
rect m3 -1.2 [expr {$trickle_v + 0.25}] -0.8 [expr {$top_v + 0.65}]

# buses: the P net changes level under the axis on metal2, the N net
# jogs across on metal3
quadrant 1 1
set span [expr {8.0 * $unit_pitch}]
foreach name {TAIL SF SB} {
    lassign [dict get $buses $name] near far
    set reach [expr {$name eq "TAIL" ? $drop_u + 0.3 : $span}]
    rect m3 -$reach [expr {$near - 0.3}] -0.8 [expr {$near + 0.3}]
    rect m3 0.8 [expr {$far - 0.3}] [expr {$span}] [expr {$far + 0.3}]
    rect m2 -1.2 [expr {min($near, $far) - 0.2}] -0.8 [expr {max($near, $far) + 0.2}]
    rect m2 -1.2 [expr {$far - 0.2}] 1.2 [expr {$far + 0.2}]
    rect via2 -1.1 [expr {$near - 0.1}] -0.9 [expr {$near + 0.1}]
    rect via2 0.9 [expr {$far - 0.1}] 1.1 [expr {$far + 0.1}]
    rect m3 -$span [expr {$far - 0.3}] 0.3 [expr {$far + 0.3}]
    rect m3 -0.3 [expr {$near - 0.3}] $reach [expr {$near + 0.3}]
    rect m3 -0.3 [expr {min($near, $far) - 0.3}] 0.3 [expr {max($near, $far) + 0.3}]
}
rect m3 -[expr {$drop_u + 0.3}] [expr {$ground_v - 0.5}] [expr {$drop_u + 0.3}] [expr {$ground_v + 0.5}]

# gate lines on metal1
set gate_top    [expr {$mirror_v + 3.02}]
rect m1 -[expr {$span - 0.6}] $gate_top [expr {$span - 0.6}] [expr {$gate_top + 0.21}]
set enable_full [expr {$switch_v + 3.02}]
rect m1 -[expr {$unit_pitch - 0.6}] $enable_full [expr {$unit_pitch - 0.6}] [expr {$enable_full + 0.21}]
set enable_tail [expr {$switch_v - 3.23}]
set outer       [expr {1.5 * $unit_pitch}]
foreach x {-1 1} {
    quadrant $x 1
    rect m1 [expr {$outer - 1.46}] $enable_tail [expr {$outer + 1.46}] [expr {$enable_tail + 0.21}]
    rect m1 [expr {$outer - 1.46}] [expr {$enable_tail - 0.47}] [expr {$outer - 1.03}] [expr {$enable_tail + 0.21}]
}
quadrant 1 1
rect m1 -[expr {$outer - 1.03}] [expr {$enable_tail - 0.47}] [expr {$outer - 1.03}] [expr {$enable_tail - 0.26}]

# substrate tie under the ground bus, its vias cut near the axis where
# the enable lines leave on metal2
rect psd -[expr {$drop_u - 0.8}] [expr {$ground_v - 0.5}] [expr {$drop_u - 0.8}] [expr {$ground_v + 0.5}]
rect psc -[expr {$drop_u - 1.0}] [expr {$ground_v - 0.3}] [expr {$drop_u - 1.0}] [expr {$ground_v + 0.3}]
foreach x {-1 1} {
    quadrant $x 1
    rect via1 5.0 [expr {$ground_v - 0.3}] [expr {$drop_u - 1.0}] [expr {$ground_v + 0.3}]
    rect via2 5.0 [expr {$ground_v - 0.3}] [expr {$drop_u - 1.0}] [expr {$ground_v + 0.3}]
}
quadrant 1 1

# ports brought to the edges: the steering lines on TopMetal1, the enables
# on metal2 down through the gaps of the switch straps, the gate lines on metal5
set bottom -17.03
foreach {name u v} [list SEL_A -3.0 [expr {$quad_a_v - 1.6}] SEL_B 3.0 [expr {$quad_b_v - 1.6}]] {
    via_stack $u $v 2 6
    rect m6 [expr {$u - 0.82}] $bottom [expr {$u + 0.82}] $v
    pin $name m6 [expr {$u - 0.82}] $bottom [expr {$u + 0.82}] [expr {$bottom + 1.0}]
}
foreach {name u v} [list EN_FULL -3.445 [expr {$enable_full + 0.105}] EN_TAIL 3.3 [expr {$enable_tail - 0.365}]] {
    rect m1 [expr {$u - 0.1}] [expr {$v - 0.15}] [expr {$u + 0.1}] [expr {$v + 0.15}]
    rect via1 [expr {$u - 0.1}] [expr {$v - 0.1}] [expr {$u + 0.1}] [expr {$v + 0.1}]
    rect m2 [expr {$u - 0.1}] $bottom [expr {$u + 0.1}] [expr {$v + 0.15}]
    pin $name m2 [expr {$u - 0.1}] $bottom [expr {$u + 0.1}] [expr {$bottom + 0.5}]
}
set edge [expr {$drop_u + 0.3}]
rect m1 -35.4 $gate_top -34.0 [expr {$gate_top + 0.21}]
rect m1 -35.4 $gate_top -35.0 7.9
via_stack -35.2 7.5 1 5
rect m5 -$edge 7.25 -35.2 7.75
pin NB_TAIL m5 -$edge 7.25 [expr {1.0 - $edge}] 7.75
set reference [expr {$trickle_v + 0.275}]
rect m1 -4.85 [expr {$reference - 0.2}] -4.35 [expr {$reference + 0.2}]
via_stack -4.6 $reference 1 5
rect m5 -4.6 [expr {$reference - 0.25}] $edge [expr {$reference + 0.25}]
pin NB_REF m5 [expr {$edge - 1.0}] [expr {$reference - 0.25}] $edge [expr {$reference + 0.25}]
pin GND m3 -1.0 [expr {$ground_v - 0.4}] 1.0 [expr {$ground_v + 0.4}]
foreach {name v} {TAIL_P 4.6 TAIL_N 6.0} {
    place -21.0 [expr {$v - 0.2}] -19.0 [expr {$v + 0.2}]
    label $name c m3
}

finish steer_quad
