# ============================================================================
# cb_pairs.tcl             Layout of the common-base pairs
# ============================================================================

source layout/common.tcl

load cb_pairs -silent

# Stack from metal2 up to TopMetal1, centred on (u, v), kept small to
# hold down its coupling to the collector and base bars
proc stack {u v} {
    foreach via {via2 via3 via4} metal {m3 m4 m5} {
        rect $via [expr {$u - 0.3}] [expr {$v - 0.3}] [expr {$u + 0.3}] [expr {$v + 0.3}]
        rect $metal [expr {$u - 0.45}] [expr {$v - 0.45}] [expr {$u + 0.45}] [expr {$v + 0.45}]
    }
    rect via5 [expr {$u - 0.35}] [expr {$v - 0.35}] [expr {$u + 0.35}] [expr {$v + 0.35}]
    rect m6 [expr {$u - 0.82}] [expr {$v - 0.82}] [expr {$u + 0.82}] [expr {$v + 0.82}]
}

# npn13G2 row, four kit devices of one emitter for Nx = 4
set pitch      6.7
set row_start  5.5
set row_v      28.0
set row_end    [expr {$row_start + 3 * $pitch}]

# Cp, 12.9 um square, and the base bypass of each pair, 21 um square,
# with its ground return resistor between it and the ground plate bridge
set cp_size    12.9
set cp_u       20.15
set cp_v       8.05
set bypass     21.0
set bypass_v   14.1
set return_v   2.3

# RL, rppd 4 um by 2.82 um, centred over its row, and the base damping
# resistor on the axis between the rows
set rl_u       [expr {($row_start + $row_end) / 2.0}]
set rl_v       [expr {$row_v + 7.0}]
set damp_v     [expr {$row_v + 5.5}]
set vcc_v      [expr {$rl_v + 3.4}]
set strap_u    33.0

foreach {x y pair} {1 1 A -1 1 A 1 -1 B -1 -1 B} {
    quadrant $x $y
    set polarity [expr {$x < 0 ? "P" : "N"}]

    # transistors
    for {set k 0} {$k < 4} {incr k} {
        set u [expr {$row_start + $k * $pitch}]
        npn $u $row_v
        rect m1 [expr {$u - 0.3}] [expr {$row_v + 1.01}] [expr {$u + 0.3}] [expr {$row_v + 3.3}]
        rect via1 [expr {$u - 0.2}] [expr {$row_v + 2.6}] [expr {$u + 0.2}] [expr {$row_v + 3.2}]
        rect via1 [expr {$u - 0.8}] [expr {$row_v - 1.26}] [expr {$u + 0.8}] [expr {$row_v + $npn_base_top}]
        stack $u $row_v
    }

    # collector and base bars, the emitters joined on TopMetal1 only. The
    # collector bar is lifted 1.3 um off the emitters on metal1 risers,
    # because its coupling to the emitter feeds the input past the idle pair.
    rect m2 [expr {$row_start - 0.925}] [expr {$row_v + 2.5}] [expr {$row_end + 0.925}] [expr {$row_v + 3.3}]
    rect m2 0 [expr {$row_v - 2.2}] [expr {$row_end + 0.975}] [expr {$row_v + $npn_base_top}]

    # emitter strap on TopMetal1, from Cp up over the row, kept narrow
    # where it crosses the base and collector bars
    set plate [expr {$cp_size / 2.0 - 0.2}]
    rect m6 [expr {$cp_u - 2.0}] [expr {$cp_v + $plate - 1.0}] [expr {$cp_u + 2.0}] [expr {$row_v + 1.0}]
    rect m6 [expr {$row_start - 0.82}] [expr {$row_v - 0.82}] [expr {$row_end + 0.82}] [expr {$row_v + 0.82}]

    # Cp, top plate on the emitter
    device cap_cmim C$pair$polarity [expr {$cp_size + 1.2}] [expr {$cp_size + 1.2}] $cp_u $cp_v w $cp_size l $cp_size

    # input plate bridge to the other pair's Cp
    set bottom [expr {$cp_size / 2.0 + 0.6}]
    rect m5 [expr {$cp_u - $bottom}] 0 [expr {$cp_u + $bottom}] [expr {$cp_v - $bottom + 0.1}]

    # RL, collector below and VCC above
    device rppd R$pair$polarity 4.0 3.68 $rl_u $rl_v w 4 l 2.82 bar 0 guard 0
    rect m2 [expr {$rl_u - 1.9}] [expr {$row_v + 2.5}] [expr {$rl_u + 1.9}] [expr {$rl_v - 1.5}]
    rect m2 [expr {$rl_u - 1.9}] [expr {$rl_v + 1.5}] [expr {$rl_u + 1.9}] [expr {$vcc_v + 0.5}]
    rect via2 [expr {$rl_u - 1.5}] [expr {$vcc_v - 0.4}] [expr {$rl_u + 1.5}] [expr {$vcc_v + 0.4}]
    rect m3 0 [expr {$vcc_v - 1.0}] [expr {$strap_u + 2.0}] [expr {$vcc_v + 1.0}]
    rect m3 $strap_u 0 [expr {$strap_u + 2.0}] [expr {$vcc_v + 1.0}]

    # base bar up to the bypass plate, one stack each side of the axis
    stack 1.2 [expr {$row_v - 1.61}]

    # differential base damping: a resistor at the outer end of the base
    # bar, whose lower head meets its mirror image on metal3 at the axis
    set damp_u [expr {$row_end + 4.0}]
    set damp_mid [expr {$row_v - 5.5}]
    device rppd RD$pair$polarity 5.0 1.56 $damp_u $damp_mid w 5 l 0.7 bar 0 guard 0
    rect m2 [expr {$row_end + 0.5}] [expr {$row_v - 2.2}] [expr {$row_end + 2.5}] [expr {$row_v + $npn_base_top}]
    rect m2 [expr {$row_end + 1.5}] [expr {$damp_mid + 0.5}] [expr {$row_end + 2.5}] [expr {$row_v - 1.5}]
    rect m2 [expr {$damp_u - 0.4}] [expr {$damp_mid - 0.9}] [expr {$damp_u + 0.4}] [expr {$damp_mid - 0.5}]
    rect via2 [expr {$damp_u - 0.3}] [expr {$damp_mid - 0.8}] [expr {$damp_u + 0.3}] [expr {$damp_mid - 0.6}]
    rect m3 0 [expr {$damp_mid - 0.9}] [expr {$damp_u + 0.4}] [expr {$damp_mid - 0.5}]
    place 0 [expr {$damp_mid - 0.8}] 0.4 [expr {$damp_mid - 0.6}]
    label damp_[string tolower $pair] c m3

    # substrate tie under the ground plate bridge
    rect psc 5.5 0 6.5 0.5
    foreach via {via1 via2 via3 via4} {
        rect $via 5.5 0 6.5 0.5
    }
    rect m3 5.4 0 6.6 0.6
    rect m4 5.4 0 6.6 0.6

    # ports of this quadrant
    pin E$pair\_$polarity m6 [expr {$cp_u - 1.0}] [expr {$row_v - 3.0}] [expr {$cp_u + 1.0}] [expr {$row_v - 2.0}]
    pin C$pair\_$polarity m2 [expr {$rl_u - 0.5}] [expr {$row_v + 2.7}] [expr {$rl_u + 0.5}] [expr {$row_v + 3.1}]
    pin IN_$polarity m5 [expr {$cp_u - 1.0}] 0 [expr {$cp_u + 1.0}] 0.5
}

# each pair's base bypass and damping resistor, on the axis
foreach {y pair} {1 A -1 B} {
    quadrant 1 $y
    device cap_cmim CV$pair [expr {$bypass + 1.2}] [expr {$bypass + 1.2}] 0 $bypass_v w $bypass l $bypass
    rect m6 -2.02 [expr {$bypass_v + $bypass / 2.0 - 1.5}] 2.02 [expr {$row_v - 0.79}]
    device rppd RV$pair 5.0 1.76 0 $damp_v w 5 l 0.9 bar 0 guard 0
    rect m2 -0.4 [expr {$row_v - 1.5}] 0.4 [expr {$damp_v - 0.6}]
    rect via2 -0.3 [expr {$damp_v + 0.59}] 0.3 [expr {$damp_v + 0.79}]
    rect m3 -0.35 [expr {$damp_v + 0.49}] 0.35 [expr {$damp_v + 0.89}]
    rect via3 -0.1 [expr {$damp_v + 0.59}] 0.1 [expr {$damp_v + 0.79}]

    # return resistor, its lower head stacked to the ground plate bridge and
    # its upper head to the bypass bottom plate; metal4 stays clear of VB
    device rppd RR$pair 20.0 1.36 0 $return_v w 20 l 0.5 bar 0 guard 0
    set plate_edge [expr {$bypass_v - $bypass / 2.0 - 0.6}]
    foreach {head low high} [list -0.49 1.2 [expr {$return_v - 0.32}] 0.49 [expr {$return_v + 0.32}] [expr {$plate_edge + 0.1}]] {
        set v [expr {$return_v + $head}]
        foreach x {1 -1} {
            quadrant $x $y
            rect via2 0.8 [expr {$v - 0.1}] 9.4 [expr {$v + 0.1}]
            rect m3 0.6 [expr {$v - 0.2}] 9.6 [expr {$v + 0.2}]
            rect via3 0.8 [expr {$v - 0.1}] 9.4 [expr {$v + 0.1}]
            rect m4 0.6 [expr {$v - 0.2}] 9.6 [expr {$v + 0.2}]
            rect via4 0.8 [expr {$v - 0.1}] 9.4 [expr {$v + 0.1}]
        }
        quadrant 1 $y
        rect m5 -9.6 $low 9.6 $high
    }
}

# VB on metal4 along the axis, from one damping resistor to the other,
# and the ground plate bridge
quadrant 1 1
rect m4 -0.2 -[expr {$damp_v + 0.99}] 0.2 [expr {$damp_v + 0.99}]
rect m5 -12.1 -1.5 12.1 1.5

pin VB   m4 -0.2 -0.5 0.2 0.5
pin GND  m5 -11.0 -1.2 -9.0 1.2
pin VCC  m3 10.0 [expr {$vcc_v - 0.8}] 12.0 [expr {$vcc_v + 0.8}]

finish cb_pairs
