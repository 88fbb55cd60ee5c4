# ============================================================================
# bias_gen.tcl             Layout of the reference mirror and gate lines
# ============================================================================

source layout/common.tcl

load bias_gen -silent

# Drawn in cell coordinates, x = 0 on the differential axis and y = 0 at
# the bottom edge. Rows from the bottom: the NB_LS gate capacitor in two
# halves, the reference mirror, the source switches and pull-downs, the
# line diodes, and the PMOS sources under the VCC rail.

set edge       38.0
set top        64.0

# ----------------------------------------------------------------------------
# Device and wiring helpers
# ----------------------------------------------------------------------------

# Kit sg13_hv device with its gate contacts on top, placed by its origin.
# Columns are the source and drain strips, pads the gate contacts.
proc mos {kind name x y w l nf} {
    box position ${x}um ${y}um
    magic::gencell sg13g2::sg13_hv_$kind $name w $w l $l nf $nf topc 1 botc 0 viagate 0
}

# Active area from the device's origin, across and up
proc offset {kind} {
    expr {$kind eq "pmos" ? 0.62 : 0.0}
}

proc column {kind x l k} {
    expr {$x + [offset $kind] + 0.15 + $k * ($l + 0.38)}
}

proc base {kind} {
    expr {$kind eq "pmos" ? 0.62 : 0.18}
}

proc pad {kind x y w l k} {
    set left [expr {$x + [offset $kind] + 0.36 + $k * ($l + 0.38)}]
    set bottom [expr {$y + [base $kind] + $w + 0.14}]
    list $left $bottom [expr {$left + $l - 0.04}] [expr {$bottom + 0.16}]
}

# Metal2 of a column from its device range to a metal3 track, with a via2
proc drop {x low high track} {
    rect m2 [expr {$x - 0.1}] [expr {min($low, $track - 0.3)}] [expr {$x + 0.1}] [expr {max($high, $track + 0.3)}]
    rect via2 [expr {$x - 0.1}] [expr {$track - 0.2}] [expr {$x + 0.1}] [expr {$track + 0.2}]
}

proc track {y x1 x2} {
    rect m3 [expr {min($x1, $x2) - 0.3}] [expr {$y - 0.3}] [expr {max($x1, $x2) + 0.3}] [expr {$y + 0.3}]
}

# Metal1 up to metal3 at one point
proc lift {x y} {
    rect m1 [expr {$x - 0.3}] [expr {$y - 0.3}] [expr {$x + 0.3}] [expr {$y + 0.3}]
    rect via1 [expr {$x - 0.15}] [expr {$y - 0.15}] [expr {$x + 0.15}] [expr {$y + 0.15}]
    rect m2 [expr {$x - 0.3}] [expr {$y - 0.3}] [expr {$x + 0.3}] [expr {$y + 0.3}]
    rect via2 [expr {$x - 0.15}] [expr {$y - 0.15}] [expr {$x + 0.15}] [expr {$y + 0.15}]
    rect m3 [expr {$x - 0.3}] [expr {$y - 0.3}] [expr {$x + 0.3}] [expr {$y + 0.3}]
}

# Metal4 riser at x with a via3 at each listed height
proc riser {x heights} {
    set low [tcl::mathfunc::min {*}$heights]
    set high [tcl::mathfunc::max {*}$heights]
    rect m4 [expr {$x - 0.2}] [expr {$low - 0.3}] [expr {$x + 0.2}] [expr {$high + 0.3}]
    foreach y $heights {
        rect via3 [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
    }
}

# Substrate tie under a ground bus
proc tie {x1 x2 y} {
    rect psd $x1 [expr {$y - 0.4}] $x2 [expr {$y + 0.4}]
    foreach layer {psc via1 via2} {
        rect $layer [expr {$x1 + 0.2}] [expr {$y - 0.2}] [expr {$x2 - 0.2}] [expr {$y + 0.2}]
    }
}

# Dummy: gate pads and every column joined on metal1 just under the pads
proc tied {kind x y w l nf} {
    set width [expr {$nf * ($l + 0.38) + 0.3}]
    set left [expr {$x + [offset $kind]}]
    set bottom [expr {$y + [base $kind] + $w - 0.17}]
    rect m1 $left $bottom [expr {$left + $width}] [expr {$bottom + 0.47}]
}

# ----------------------------------------------------------------------------
# Lanes of the metal4 risers and the rows
# ----------------------------------------------------------------------------

set lane [dict create \
    gnd_left -36.5  tail -35.0  tail_source -33.0  follower_source -32.0 \
    shift_source -31.0  iref -30.0  vcc_left -28.5  ef -6.0  ls 0.0 \
    pdb 24.0  pgate 30.0  pd 31.0  vcc_right 33.0  gnd_right 34.5]

set gnd_rail   1.9
set vcc_rail   62.0
set pin_v      63.65

set cap_v      {4.0 13.0}
set mirror_v   23.0
set switch_v   31.5
set diode_v    41.5
set source_v   51.5

set bus_v      [dict create cap 11.9 mirror 21.9 switch 30.3 diode 40.3]

# ----------------------------------------------------------------------------
# Rails and substrate ties
# ----------------------------------------------------------------------------

rect m3 -$edge [expr {$gnd_rail - 1.0}] $edge [expr {$gnd_rail + 1.0}]
rect m3 -$edge [expr {$vcc_rail - 1.0}] $edge [expr {$vcc_rail + 1.0}]
tie -30.0 30.0 $gnd_rail

foreach level [dict values $bus_v] {
    track $level -36.5 34.5
}
tie -16.0 16.0 [dict get $bus_v cap]
tie -14.0 4.0 [dict get $bus_v mirror]
tie -24.0 15.0 [dict get $bus_v switch]
tie -11.0 11.0 [dict get $bus_v diode]

# ----------------------------------------------------------------------------
# M20, NB_LS gate capacitor: two halves of forty 6 um fingers
# ----------------------------------------------------------------------------

set piece 0
foreach y $cap_v {
    set x -16.75
    mos nmos M20_[incr piece] $x $y 6 0.45 40
    set strap [expr {$y + 3.2}]
    for {set k 0} {$k <= 40} {incr k} {
        set c [column nmos $x 0.45 $k]
        rect via2 [expr {$c - 0.1}] [expr {$strap - 0.2}] [expr {$c + 0.1}] [expr {$strap + 0.2}]
    }
    track $strap -36.5 34.5
    set gate [expr {$y + 6.295}]
    rect m1 [expr {$x + 0.34}] $gate [expr {$x + 33.16}] [expr {$gate + 0.21}]
    lift 0.0 [expr {$y + 6.75}]
}

# ----------------------------------------------------------------------------
# Reference diode M3 and first mirror M4, common centroid with dummies
# ----------------------------------------------------------------------------

set y $mirror_v
set high [expr {$y + 4.95}]
set iref_v  [expr {$y + 1.0}]
set mirror_drain_v [expr {$y + 2.2}]
set pgate_v [expr {$y + 3.4}]
set pd_v    [expr {$y + 4.4}]
set ground  [dict get $bus_v mirror]

set k 0
foreach kind {D M4 M3 M4 D} {
    set x [expr {-12.6 + $k * 2.3 - 0.84}]
    incr k
    mos nmos M$kind\_$k $x $y 4.8 1 1
    set source [column nmos $x 1 0]
    set drain  [column nmos $x 1 1]
    drop $source [expr {$y + 0.21}] $high $ground
    switch $kind {
        D  { tied nmos $x $y 4.8 1 1 }
        M4 { drop $drain [expr {$y + 0.21}] $high $mirror_drain_v }
        M3 {
            drop $drain [expr {$y + 0.21}] $high $iref_v
            set iref_u $drain
            rect m1 [expr {$drain - 0.15}] [expr {$y + 4.9}] [expr {$drain + 0.15}] [expr {$y + 5.3}]
        }
    }
    if {$kind eq "M4" && ![info exists mirror_u]} {
        set mirror_u $drain
    }
}
rect m1 [expr {-12.6 + 2.3 - 0.84 + 0.34}] [expr {$y + 5.095}] [expr {-12.6 + 3 * 2.3 - 0.84 + 1.34}] [expr {$y + 5.305}]

# M5, supply cut of the mirror, and M2, power-down inverter's pull-down
set x5 -0.5
mos nmos M5 $x5 $y 4 0.45 1
drop [column nmos $x5 0.45 0] [expr {$y + 0.21}] [expr {$y + 4.15}] $mirror_drain_v
drop [column nmos $x5 0.45 1] [expr {$y + 0.21}] [expr {$y + 4.15}] $pgate_v
set x2 2.0
mos nmos M2 $x2 $y 1 0.45 1
drop [column nmos $x2 0.45 0] [expr {$y + 0.21}] [expr {$y + 1.15}] $ground
drop [column nmos $x2 0.45 1] [expr {$y + 0.21}] [expr {$y + 1.15}] $pd_v

track $iref_v [dict get $lane iref] $iref_u
track $mirror_drain_v $mirror_u [column nmos $x5 0.45 0]
track $pgate_v [column nmos $x5 0.45 1] [dict get $lane pgate]
track $pd_v [column nmos $x2 0.45 1] [dict get $lane pd]

# PDB to both gates, then out to its riser above the row
set pdb_v [expr {$y + 5.9}]
rect m1 [expr {$x5 + 0.34}] [expr {$y + 4.295}] 3.7 [expr {$y + 4.505}]
rect m1 [expr {$x2 + 0.34}] [expr {$y + 1.295}] 3.7 [expr {$y + 1.505}]
rect m1 3.4 [expr {$y + 1.295}] 3.7 [expr {$pdb_v + 0.1}]
rect m1 3.4 [expr {$pdb_v - 0.1}] [dict get $lane pdb] [expr {$pdb_v + 0.1}]
lift [dict get $lane pdb] $pdb_v
set pdb_low $pdb_v

# ----------------------------------------------------------------------------
# Source switches of the line diodes with dummies, and the pull-downs
# ----------------------------------------------------------------------------

set y $switch_v
set high [expr {$y + 6.15}]
set ground [dict get $bus_v switch]
set switch_tracks [dict create ST [expr {$y + 1.5}] SE [expr {$y + 2.7}] SL [expr {$y + 3.9}]]
set switch_lanes  [dict create ST tail_source SE follower_source SL shift_source]
set names         [dict create ST M12 SE M14 SL M16]

set k 0
foreach kind {D ST SE SL D} {
    set x [expr {-22.6 + $k * 1.8 - 0.565}]
    incr k
    drop [column nmos $x 0.45 0] [expr {$y + 0.21}] $high $ground
    if {$kind eq "D"} {
        mos nmos MD_switch_$k $x $y 6 0.45 1
        tied nmos $x $y 6 0.45 1
        continue
    }
    mos nmos [dict get $names $kind] $x $y 6 0.45 1
    set drain [column nmos $x 0.45 1]
    drop $drain [expr {$y + 0.21}] $high [dict get $switch_tracks $kind]
    track [dict get $switch_tracks $kind] [dict get $lane [dict get $switch_lanes $kind]] $drain
    lassign [pad nmos $x $y 6 0.45 0] left bottom right
    rect m1 $left $bottom $right [expr {$y + 7.11}]
}
set switch_gate [expr {$y + 7.0}]
set last [expr {-22.6 + 3 * 1.8 - 0.565 + 0.77}]
rect m1 [expr {[dict get $lane vcc_left] - 0.3}] [expr {$switch_gate - 0.1}] $last [expr {$switch_gate + 0.11}]
lift [dict get $lane vcc_left] $switch_gate

# M17 to M19 pull the lines down from pd
set line_tracks [dict create tail [expr {$y + 5.1}] ef [expr {$y + 3.9}] ls [expr {$y + 2.7}]]
set k 0
foreach line {tail ef ls} name {M17 M18 M19} {
    set x [expr {10.0 + $k * 1.8 - 0.565}]
    incr k
    mos nmos $name $x $y 2 0.45 1
    drop [column nmos $x 0.45 0] [expr {$y + 0.21}] [expr {$y + 2.15}] $ground
    set drain [column nmos $x 0.45 1]
    drop $drain [expr {$y + 0.21}] [expr {$y + 2.15}] [dict get $line_tracks $line]
    track [dict get $line_tracks $line] [dict get $lane $line] $drain
}
set pd_gate [expr {$y + 2.295}]
rect m1 [expr {10.0 - 0.565 + 0.34}] $pd_gate [dict get $lane pd] [expr {$pd_gate + 0.21}]
lift [dict get $lane pd] [expr {$pd_gate + 0.1}]
set pd_low [expr {$pd_gate + 0.1}]

# ----------------------------------------------------------------------------
# Line diodes, interdigitated with a dummy at each end
# ----------------------------------------------------------------------------

set y $diode_v
set high [expr {$y + 6.15}]
set ground [dict get $bus_v diode]
set diode_tracks [dict create \
    tail_source [expr {$y + 0.8}] follower_source [expr {$y + 1.8}] \
    shift_source [expr {$y + 2.8}] tail [expr {$y + 3.8}] \
    ef [expr {$y + 4.8}] ls [expr {$y + 5.7}]]
set diode_lines [dict create T {tail tail_source M11} E {ef follower_source M13} L {ls shift_source M15}]

set k 0
foreach kind {D T E L L E T D} {
    set x [expr {-9.1 + $k * 2.6 - 0.98}]
    incr k
    if {$kind eq "D"} {
        mos nmos MD_diode_$k $x $y 6 0.45 2
        tied nmos $x $y 6 0.45 2
        drop [column nmos $x 0.45 0] [expr {$y + 0.21}] $high $ground
        continue
    }
    lassign [dict get $diode_lines $kind] line source name
    mos nmos $name\_$k $x $y 6 0.45 2
    foreach c {0 2} {
        drop [column nmos $x 0.45 $c] [expr {$y + 0.21}] $high [dict get $diode_tracks $source]
        lappend row_reach($source) [column nmos $x 0.45 $c]
    }
    set drain [column nmos $x 0.45 1]
    drop $drain [expr {$y + 0.21}] $high [dict get $diode_tracks $line]
    lappend row_reach($line) $drain
    rect m1 [expr {$x + 0.36}] [expr {$y + 6.32}] [expr {$x + 1.6}] [expr {$y + 6.48}]
    rect m1 [expr {$drain - 0.15}] [expr {$y + 6.0}] [expr {$drain + 0.15}] [expr {$y + 6.48}]
}
dict for {net level} $diode_tracks {
    set ends [concat $row_reach($net) [dict get $lane $net]]
    track $level [tcl::mathfunc::min {*}$ends] [tcl::mathfunc::max {*}$ends]
}

# ----------------------------------------------------------------------------
# PMOS sources: M8 (T), M9 (E), M10 (L) and the pgate diode M6 (P),
# interdigitated on one centroid with a dummy at each end
# ----------------------------------------------------------------------------

set y $source_v
set high [expr {$y + 8.59}]
set source_tracks [dict create \
    vcc [expr {$y + 1.3}] pgate [expr {$y + 2.5}] tail [expr {$y + 3.7}] \
    ef [expr {$y + 4.9}] ls [expr {$y + 6.1}] pd [expr {$y + 7.3}]]
set source_nets [dict create T {tail M8} E {ef M9} L {ls M10} P {pgate M6}]
set order {D E T L P L E T E T L T L E P L T E D}

set k 0
foreach kind $order {
    set x [expr {-16.2 + $k * 1.8 - 1.185}]
    incr k
    set source [column pmos $x 0.45 0]
    set drain  [column pmos $x 0.45 1]
    drop $source [expr {$y + 0.65}] $high [dict get $source_tracks vcc]
    lappend reach(vcc) $source
    if {$kind eq "D"} {
        mos pmos MD_source_$k $x $y 8 0.45 1
        tied pmos $x $y 8 0.45 1
        continue
    }
    lassign [dict get $source_nets $kind] net name
    mos pmos $name\_$k $x $y 8 0.45 1
    drop $drain [expr {$y + 0.65}] $high [dict get $source_tracks $net]
    lappend reach($net) $drain
    lappend gates [expr {$x + 0.98}]
    rect m1 [expr {$x + 0.98}] [expr {$y + 8.76}] [expr {$x + 1.39}] [expr {$y + 9.51}]
    if {$kind eq "P"} {
        rect m1 [expr {$x + 1.39}] [expr {$y + 8.76}] [expr {$x + 1.75}] [expr {$y + 8.92}]
        rect m1 [expr {$x + 1.45}] [expr {$y + 8.5}] [expr {$x + 1.75}] [expr {$y + 8.92}]
    }
}
set gate [expr {$y + 9.3}]
rect m1 [tcl::mathfunc::min {*}$gates] $gate [expr {[tcl::mathfunc::max {*}$gates] + 0.41}] [expr {$gate + 0.21}]

# M7 pulls pgate up and M1 drives pd, both from PDB
set x7 [expr {19.4 - 1.185}]
mos pmos M7 $x7 $y 1 0.45 1
drop [column pmos $x7 0.45 0] [expr {$y + 0.65}] [expr {$y + 1.59}] [dict get $source_tracks vcc]
drop [column pmos $x7 0.45 1] [expr {$y + 0.65}] [expr {$y + 1.59}] [dict get $source_tracks pgate]
set x1 [expr {21.4 - 1.185}]
mos pmos M1 $x1 $y 2 0.45 1
drop [column pmos $x1 0.45 0] [expr {$y + 0.65}] [expr {$y + 2.59}] [dict get $source_tracks vcc]
drop [column pmos $x1 0.45 1] [expr {$y + 0.65}] [expr {$y + 2.59}] [dict get $source_tracks pd]
lappend reach(vcc) [column pmos $x1 0.45 0] [dict get $lane vcc_right]
lappend reach(pgate) [column pmos $x7 0.45 1] [dict get $lane pgate]
set reach(pd) [list [column pmos $x1 0.45 1] [dict get $lane pd]]
lappend reach(tail) [dict get $lane tail]
lappend reach(ef) [dict get $lane ef]
lappend reach(ls) [dict get $lane ls]
dict for {net level} $source_tracks {
    track $level [tcl::mathfunc::min {*}$reach($net)] [tcl::mathfunc::max {*}$reach($net)]
}

set pdb_pmos [expr {$y + 3.9}]
rect m1 [expr {$x7 + 0.98}] [expr {$y + 1.76}] [expr {$x7 + 1.39}] [expr {$y + 2.945}]
rect m1 [expr {$x7 + 0.98}] [expr {$y + 2.735}] [expr {[dict get $lane pdb] + 0.15}] [expr {$y + 2.945}]
rect m1 [expr {[dict get $lane pdb] - 0.15}] [expr {$y + 2.735}] [expr {[dict get $lane pdb] + 0.15}] $pdb_pmos
lift [dict get $lane pdb] $pdb_pmos

# n-well over the row and its tie under the VCC rail
rect nwell -18.0 $y 24.8 [expr {$vcc_rail + 0.9}]
rect nsd -17.5 [expr {$vcc_rail - 0.4}] 23.0 [expr {$vcc_rail + 0.4}]
foreach layer {nsc via1 via2} {
    rect $layer -17.3 [expr {$vcc_rail - 0.2}] 22.8 [expr {$vcc_rail + 0.2}]
}

# ----------------------------------------------------------------------------
# Risers
# ----------------------------------------------------------------------------

foreach name {gnd_left gnd_right} {
    riser [dict get $lane $name] [concat $gnd_rail [lmap y $cap_v {expr {$y + 3.2}}] [dict values $bus_v]]
}
riser [dict get $lane tail] [list $pin_v [dict get $source_tracks tail] [dict get $diode_tracks tail] [dict get $line_tracks tail]]
riser [dict get $lane ef] [list $pin_v [dict get $source_tracks ef] [dict get $diode_tracks ef] [dict get $line_tracks ef]]
riser [dict get $lane ls] [concat $pin_v [dict get $source_tracks ls] [dict get $diode_tracks ls] [dict get $line_tracks ls] [lmap y $cap_v {expr {$y + 6.75}}]]
foreach net {tail_source follower_source shift_source} kind {ST SE SL} {
    riser [dict get $lane $net] [list [dict get $diode_tracks $net] [dict get $switch_tracks $kind]]
}
riser [dict get $lane iref] [list 0.3 $iref_v]
riser [dict get $lane vcc_left] [list $vcc_rail $switch_gate]
riser [dict get $lane vcc_right] [list $vcc_rail [dict get $source_tracks vcc]]
riser [dict get $lane pdb] [list $pin_v $pdb_pmos $pdb_low]
riser [dict get $lane pgate] [list [dict get $source_tracks pgate] $pgate_v]
riser [dict get $lane pd] [list [dict get $source_tracks pd] $pd_v $pd_low]

# ----------------------------------------------------------------------------
# Pins
# ----------------------------------------------------------------------------

# Signal pins are stubs outside the rails, so both rails span the whole
# width. PDB runs along the top edge from its stub to its riser at x = 24,
# which clears the PMOS row.
rect m3 13.5 [expr {$pin_v - 0.35}] [expr {[dict get $lane pdb] + 0.3}] $top
foreach x {-35.0 -6.0 0.0} {
    rect m3 [expr {$x - 0.5}] [expr {$pin_v - 0.35}] [expr {$x + 0.5}] $top
}
rect m3 -30.5 0.0 -29.5 0.6

pin IREF    m3 -30.5 0.0 -29.5 0.6
pin GND     m3 -2.0 [expr {$gnd_rail - 1.0}] 2.0 [expr {$gnd_rail + 1.0}]
pin VCC     m3 -2.0 [expr {$vcc_rail - 1.0}] 2.0 [expr {$vcc_rail + 1.0}]
pin NB_TAIL m3 -35.5 [expr {$pin_v - 0.35}] -34.5 $top
pin NB_EF   m3 -6.5 [expr {$pin_v - 0.35}] -5.5 $top
pin NB_LS   m3 -0.5 [expr {$pin_v - 0.35}] 0.5 $top
pin PDB     m3 13.5 [expr {$pin_v - 0.35}] 14.5 $top

finish bias_gen
