# ============================================================================
# ctrl_driver.tcl          Layout of the control driver
# ============================================================================

source layout/common.tcl

load ctrl_driver -silent

# Drawn in absolute microns, x = 0 on the differential axis and y = 0 at the
# bottom edge. Devices sit in rows, and every terminal leaves its device on
# a metal4 stub to a metal3 track of its net in a channel above or below.
# Every routing shape is kept with its net, and shapes of different nets on
# one layer are checked for overlap and spacing before the GDS is written.

set left      -38.0
set right      38.0
set shapes    {}

proc wire {layer net x1 y1 x2 y2} {
    lappend ::shapes [list $layer $net [expr {min($x1, $x2)}] [expr {min($y1, $y2)}] \
        [expr {max($x1, $x2)}] [expr {max($y1, $y2)}]]
    box values [expr {min($x1, $x2)}]um [expr {min($y1, $y2)}]um [expr {max($x1, $x2)}]um [expr {max($y1, $y2)}]um
    paint $layer
}

proc square {layer net x y size} {
    set h [expr {$size / 2.0}]
    wire $layer $net [expr {$x - $h}] [expr {$y - $h}] [expr {$x + $h}] [expr {$y + $h}]
}

# Vias with their landing pads
proc via2 {net x y} {
    square m3 $net $x $y 0.5
    square via2 $net $x $y 0.3
}
proc via3 {net x y} {
    square m3 $net $x $y 0.5
    wire m4 $net [expr {$x - 0.15}] [expr {$y - 0.2}] [expr {$x + 0.15}] [expr {$y + 0.2}]
    square via3 $net $x $y 0.3
}
proc via4 {net x y} {
    wire m4 $net [expr {$x - 0.25}] [expr {$y - 0.25}] [expr {$x + 0.25}] [expr {$y + 0.25}]
    square m5 $net $x $y 0.6
    square via4 $net $x $y 0.3
}

# Spacing of every pair of shapes of different nets on one layer
proc check {} {
    set errors 0
    set count [llength $::shapes]
    for {set i 0} {$i < $count} {incr i} {
        lassign [lindex $::shapes $i] layer net ax1 ay1 ax2 ay2
        if {$layer ni {m3 m4 m5}} continue
        for {set j [expr {$i + 1}]} {$j < $count} {incr j} {
            lassign [lindex $::shapes $j] other onet bx1 by1 bx2 by2
            if {$other ne $layer || $onet eq $net} continue
            set dx [expr {max(0.0, $bx1 - $ax2, $ax1 - $bx2)}]
            set dy [expr {max(0.0, $by1 - $ay2, $ay1 - $by2)}]
            if {hypot($dx, $dy) < 0.215} {
                puts "SPACING $layer $net ($ax1 $ay1 $ax2 $ay2) against $onet ($bx1 $by1 $bx2 $by2)"
                incr errors
            }
        }
    }
    if {$errors} {
        puts "ctrl_driver: $errors spacing errors"
        quit -noprompt
    }
}

# ----------------------------------------------------------------------------
# Channels and tracks
# ----------------------------------------------------------------------------

set track_pitch 1.0

# A channel starts at y and holds one metal3 track per entry, lowest first.
# An entry of two nets (A half, B half) gives both one track, split at the
# axis, so that the halves are wired as mirror images.
proc channel {name y nets} {
    global track_pitch
    set k 0
    foreach entry $nets {
        foreach net $entry {
            dict set ::track $name $net [expr {$y + 0.6 + $k * $track_pitch}]
        }
        incr k
    }
    return [expr {$y + 0.6 + ($k - 1) * $track_pitch + 0.6}]
}

proc track_y {name net} {
    return [dict get $::track $name $net]
}

# Metal4 stub from a terminal at (x, y) to its net's track in a channel.
# Where the terminal is a via2, lift moves the via3 off it towards the
# track, so that no via2 and via3 share a place.
proc stub {net x y name {lift 0}} {
    set ty [track_y $name $net]
    set start [expr {$y + ($ty > $y ? $lift : -$lift)}]
    wire m3 $net [expr {$x - 0.25}] [expr {min($y, $start) - 0.25}] [expr {$x + 0.25}] [expr {max($y, $start) + 0.25}]
    wire m4 $net [expr {$x - 0.15}] [expr {min($start, $ty) - 0.2}] [expr {$x + 0.15}] [expr {max($start, $ty) + 0.2}]
    square via3 $net $x $start 0.3
    via3 $net $x $ty
    dict lappend ::reach [list $name $net] $x
}

# Long vertical on metal4 that lands on tracks of several channels
proc trunk {net x names {low ""} {high ""}} {
    set ys {}
    foreach name $names {
        set ty [track_y $name $net]
        lappend ys $ty
        via3 $net $x $ty
        dict lappend ::reach [list $name $net] $x
    }
    if {$low ne ""} { lappend ys $low }
    if {$high ne ""} { lappend ys $high }
    set ys [lsort -real $ys]
    wire m4 $net [expr {$x - 0.15}] [expr {[lindex $ys 0] - 0.2}] [expr {$x + 0.15}] [expr {[lindex $ys end] + 0.2}]
}

# Each track runs between the outermost points that reach it
proc tracks {} {
    dict for {key xs} $::reach {
        lassign $key name net
        set xs [lsort -real $xs]
        set y [track_y $name $net]
        wire m3 $net [expr {[lindex $xs 0] - 0.25}] [expr {$y - 0.25}] [expr {[lindex $xs end] + 0.25}] [expr {$y + 0.25}]
    }
}

# ----------------------------------------------------------------------------
# Devices
# ----------------------------------------------------------------------------

# sg13_hv MOS with its origin at (x, y), gate contacts on the top end and
# joined on metal1. Drain columns are the even ones and source columns the
# odd ones. Each terminal is given as {net channel}, and the drain and source
# stubs leave on the outer ends, swapped when flip is set so that mirrored
# devices are wired as mirror images.
proc mos {kind name w nf x y drain gate source {flip 0}} {
    if {$kind eq "n"} {
        set pitch 0.83
        box position [expr {$x - $nf * $pitch / 2.0 - 0.15}]um [expr {$y - $w / 2.0 - 0.275}]um
        magic::gencell sg13g2::sg13_hv_nmos $name w $w l 0.45 nf $nf topc 1 botc 0
    } else {
        set pitch 0.78
        box position [expr {$x - $nf * $pitch / 2.0 - 0.51}]um [expr {$y - $w / 2.0 - 0.59}]um
        magic::gencell sg13g2::sg13_hv_pmos $name w $w l 0.4 nf $nf topc 1 botc 1 guard 1
    }
    set columns {}
    for {set k 0} {$k <= $nf} {incr k} {
        lappend columns [expr {$x + ($k - $nf / 2.0) * $pitch}]
    }
    set first [lindex $columns 0]
    set last  [lindex $columns end]

    # gate bars on metal1 and metal2, and the contact
    set first_gate [expr {$first + $pitch / 2.0}]
    set last_gate [expr {$last - $pitch / 2.0}]
    set contact [expr {$kind eq "n" ? 0.02 : 0.115}]
    if {$nf > 1} {
        box values [expr {$first_gate - 0.215}]um [expr {$y + $w / 2.0 + $contact}]um \
            [expr {$last_gate + 0.215}]um [expr {$y + $w / 2.0 + $contact + 0.21}]um
        paint m1
    }
    set ends [expr {$kind eq "n" ? {1} : {1 -1}}]
    foreach end $ends {
        set low [expr {$y + $end * ($w / 2.0 + 0.1)}]
        set high [expr {$y + $end * ($w / 2.0 + 0.4)}]
        box values [expr {$first_gate - 0.25}]um [expr {min($low, $high)}]um [expr {$last_gate + 0.25}]um [expr {max($low, $high)}]um
        paint m2
    }
    set gy [expr {$y + $w / 2.0 + 0.25}]
    set gx [expr {$flip ? $last_gate : $first_gate}]
    wire via2 [lindex $gate 0] [expr {$gx - 0.1}] [expr {$gy - 0.15}] [expr {$gx + 0.1}] [expr {$gy + 0.15}]
    wire m3 [lindex $gate 0] [expr {$gx - 0.25}] [expr {$gy - 0.2}] [expr {$gx + 0.25}] [expr {$gy + 0.2}]
    stub [lindex $gate 0] $gx $gy [lindex $gate 1] 0.45

    # source and drain straps
    if {$nf == 1} {
        set dy [expr {$y - 0.2}]
        set sy $dy
    } else {
        set dy [expr {$y + $w / 4.0 - 0.1}]
        set sy [expr {$y - $w / 4.0 - 0.1}]
    }
    foreach {net row parity} [list [lindex $drain 0] $dy 0 [lindex $source 0] $sy 1] {
        set xs {}
        for {set k $parity} {$k <= $nf} {incr k 2} {
            set cx [lindex $columns $k]
            lappend xs $cx
            set half [expr {$nf == 1 ? 0.15 : 0.1}]
            wire via2 $net [expr {$cx - $half}] [expr {$row - 0.2}] [expr {$cx + $half}] [expr {$row + 0.2}]
        }
        set outer [expr {($parity == 0) == !$flip ? $first - 0.6 : $last + 0.6}]
        lappend xs $outer
        set xs [lsort -real $xs]
        wire m3 $net [expr {[lindex $xs 0] - 0.25}] [expr {$row - 0.2}] [expr {[lindex $xs end] + 0.25}] [expr {$row + 0.2}]
        if {$parity == 0} {
            set dx $outer
        } else {
            set sx $outer
        }
    }
    if {$kind eq "p"} {
        # well tie: the guard ring's lower edge down to the source stub
        set ring [expr {$y - $w / 2.0 - 0.67}]
        box values [expr {$sx - 0.25}]um [expr {$ring - 0.6}]um [expr {$sx + 0.25}]um [expr {$ring + 0.16}]um
        paint m1
        box values [expr {$sx - 0.2}]um [expr {$ring - 0.55}]um [expr {$sx + 0.2}]um [expr {$ring - 0.15}]um
        paint via1
        box values [expr {$sx - 0.25}]um [expr {$ring - 1.2}]um [expr {$sx + 0.25}]um [expr {$ring - 0.1}]um
        paint m2
        wire via2 [lindex $source 0] [expr {$sx - 0.2}] [expr {$ring - 1.15}] [expr {$sx + 0.2}] [expr {$ring - 0.75}]
        wire m3 [lindex $source 0] [expr {$sx - 0.25}] [expr {$ring - 1.8}] [expr {$sx + 0.25}] [expr {$ring - 0.7}]
        square via3 [lindex $source 0] $sx [expr {$ring - 1.5}] 0.3
    }
    stub [lindex $drain 0] $dx $dy [lindex $drain 1]
    if {[lindex $source 1] eq "rail"} {
        set ty [lindex $source 2]
        wire m4 [lindex $source 0] [expr {$sx - 0.15}] [expr {min($sy, $ty) - 0.2}] [expr {$sx + 0.15}] [expr {max($sy, $ty) + 0.2}]
        square via3 [lindex $source 0] $sx $sy 0.3
        square via3 [lindex $source 0] $sx $ty 0.3
    } else {
        stub [lindex $source 0] $sx $sy [lindex $source 1]
    }
}

# Kit npn13G2 of one emitter at (x, y), collector up, each terminal {net channel}
proc hbt {x y collector base emitter {flip 0}} {
    global npn_base_top
    getcell npn13G2 0 child 0 0 parent ${x}um ${y}um
    set side [expr {$flip ? -1 : 1}]
    box values [expr {$x - 0.8}]um [expr {$y + 1.01}]um [expr {$x + 0.8}]um [expr {$y + 1.25}]um
    paint via1
    box values [expr {$x - 0.925}]um [expr {$y + 1.01}]um [expr {$x + 0.925}]um [expr {$y + 2.2}]um
    paint m2
    box values [expr {$x - 0.8}]um [expr {$y - 1.26}]um [expr {$x + 0.8}]um [expr {$y + $npn_base_top}]um
    paint via1
    box values [expr {$x - 0.975}]um [expr {$y - 2.2}]um [expr {$x + 0.975}]um [expr {$y + $npn_base_top}]um
    paint m2
    set cx [expr {$x - $side * 0.6}]
    set bx [expr {$x + $side * 0.6}]
    via2 [lindex $collector 0] $cx [expr {$y + 1.7}]
    via2 [lindex $base 0] $bx [expr {$y - 1.7}]
    via2 [lindex $emitter 0] $x $y
    stub [lindex $collector 0] $cx [expr {$y + 1.7}] [lindex $collector 1] 0.45
    stub [lindex $base 0] $bx [expr {$y - 1.7}] [lindex $base 1] 0.45
    stub [lindex $emitter 0] $x $y [lindex $emitter 1] 0.45
}

# rppd with bar 0 centred on (x, y); head pads at y +- (l / 2 + 0.24)
proc resistor {name w l x y} {
    box position [expr {$x - $w / 2.0}]um [expr {$y - $l / 2.0 - 0.43}]um
    magic::gencell sg13g2::rppd $name w $w l $l bar 0 guard 0
}

proc head {x y l end} {
    return [expr {$y + $end * ($l / 2.0 + 0.24)}]
}

# Join two heads on metal2
proc bridge {x1 x2 y} {
    box values [expr {$x1}]um [expr {$y - 0.185}]um [expr {$x2}]um [expr {$y + 0.185}]um
    paint m2
}

# ----------------------------------------------------------------------------
# Floorplan, bottom to top
# ----------------------------------------------------------------------------

set vcc_low    1.2
set vcc_high   3.7
set p_y        9.0
set n_y        19.6
set chn        [expr {$n_y + 6.4}]
set chn_top    [channel chn $chn {GND CTRL PD ECO pd_n eco_n pd_i full_n stack_full EN_TAIL EN_FULL PDB ctrl_n receiver_source reference_replica reference_low VCC}]
set rw_y       [expr {$chn_top + 2.0}]
set rl_y       [expr {$rw_y + 5.2}]
set rr_y       [expr {$rl_y + 7.5}]
set chr        [expr {$rr_y + 4.7}]
set chr_top    [channel chr $chr {GND VCC reference window cascode_gate load_a load_b}]
set q_y        [expr {$chr_top + 3.6}]
set chq        [expr {$q_y + 3.6}]
set chq_top    [channel chq $chq {tail {SEL_A SEL_B}}]
set s_y        [expr {$chq_top + 3.6}]
set chs        [expr {$s_y + 4.2}]
set chs_top    [channel chs $chs {{ef_source_a ef_source_b} ls_drain ls_source NB_EF NB_LS}]
set w_y        [expr {$chs_top + 3.6}]
set chw        [expr {$w_y + 4.2}]
set chw_top    [channel chw $chw {PDB EN_TAIL EN_FULL}]
set gnd_low    [expr {$chw_top + 0.4}]
set gnd_high   [expr {$gnd_low + 2.5}]
set top        [expr {$gnd_high + 1.7}]
dict set track rail GND [expr {($gnd_low + $gnd_high) / 2.0}]

# supply rails on metal3 across the cell
wire m3 VCC $left $vcc_low $right $vcc_high
wire m3 GND $left $gnd_low $right $gnd_high

# ----------------------------------------------------------------------------
# PMOS row: receiver pull-up and mode logic
# ----------------------------------------------------------------------------

set vcc_rail [expr {($vcc_low + $vcc_high) / 2.0}]
set supply [list VCC rail $vcc_rail]
mos p MP0   3.75 2 -21.94 $p_y {ctrl_n chn}  {CTRL chn}   $supply
mos p MPPD  2   1 -17.01 $p_y {pd_n chn}    {PD chn}     $supply
mos p MPECO 2   1 -12.47 $p_y {eco_n chn}   {ECO chn}    $supply
mos p MPPI  4   1  -7.93 $p_y {pd_i chn}    {pd_n chn}   $supply
mos p MPFA  4   1  -3.39 $p_y {full_n chn}  {pd_n chn}   $supply
mos p MPFB  4   1   1.15 $p_y {full_n chn}  {eco_n chn}  $supply
mos p MPET  6   2   5.68 $p_y {EN_TAIL chn} {pd_i chn}   $supply
mos p MPPB  6   2  11.00 $p_y {PDB chn}     {pd_i chn}   $supply
mos p MPEF  6   2  16.32 $p_y {EN_FULL chn} {full_n chn} $supply

# ----------------------------------------------------------------------------
# NMOS row: receiver, its replicas and mode logic
# ----------------------------------------------------------------------------

mos n MN0   10.5 1 -22.33 $n_y {ctrl_n chn}          {CTRL chn}   {receiver_source chn}
mos n MNPD  1    1 -17.01 $n_y {pd_n chn}            {PD chn}     {GND chn}
mos n MNECO 1    1 -12.47 $n_y {eco_n chn}           {ECO chn}    {GND chn}
mos n MNPI  2    1  -7.93 $n_y {pd_i chn}            {pd_n chn}   {GND chn}
mos n MNFA  4    1  -3.39 $n_y {full_n chn}          {pd_n chn}   {stack_full chn}
mos n MNET  6    1   5.29 $n_y {EN_TAIL chn}         {pd_i chn}   {GND chn}
mos n MNPB  6    1  10.61 $n_y {PDB chn}             {pd_i chn}   {GND chn}
mos n MNEF  6    1  15.93 $n_y {EN_FULL chn}         {full_n chn} {GND chn}
mos n MNFB  4    1  19.50 $n_y {stack_full chn}      {eco_n chn}  {GND chn}
mos n MN0S  5    8  25.00 $n_y {receiver_source chn} {PDB chn}    {GND chn}
mos n MRN   0.7  1  30.60 $n_y {reference_low chn}   {VCC chn}    {reference_replica chn}
mos n MRS   2.7  1  33.40 $n_y {reference_replica chn} {PDB chn}  {GND chn}

# ----------------------------------------------------------------------------
# Resistor rows: window and reference dividers, loads
# ----------------------------------------------------------------------------

# Divider row: units of one size between two dummies, chained by
# alternate heads from the first unit to the last
proc divider {name dummy count width length pitch y} {
    for {set k -1} {$k <= $count} {incr k} {
        set x [expr {($k - ($count - 1) / 2.0) * $pitch}]
        if {$k < 0 || $k == $count} {
            resistor $dummy[expr {$k < 0 ? 0 : 1}] $width $length $x $y
            continue
        }
        resistor $name$k $width $length $x $y
        if {$k < $count - 1} {
            set end [expr {$k % 2 ? 1 : -1}]
            bridge $x [expr {$x + $pitch}] [head $x $y $length $end]
        }
    }
}

# Taps of a divider row onto their tracks: {net x head track ...}
proc taps {list} {
    foreach {net x v track} $list {
        via2 $net $x $v
        stub $net $x $v $track 0.45
    }
}

# Window divider, RW0 at VCC to RW5 at ctrl_n
set rw_l 1.8
divider RW RDW 6 2 $rw_l 3.0 $rw_y
set rw_top [head 0 $rw_y $rw_l 1]
set rw_bottom [head 0 $rw_y $rw_l -1]
taps [list VCC -7.5 $rw_top chr window -6.6 $rw_bottom chr ctrl_n 7.5 $rw_top chn]

# Reference divider, RR0 at VCC to RR11
set rr_l 7.5
divider RR RDR 12 1 $rr_l 2.0 $rr_y
set rr_top [head 0 $rr_y $rr_l 1]
set rr_bottom [head 0 $rr_y $rr_l -1]
taps [list VCC -11.3 $rr_top chr reference -10.0 $rr_bottom chr \
    cascode_gate -5.6 $rr_bottom chr reference_low 10.7 $rr_top chn]

# Dummies: both heads to GND, the window's below and the reference's above
foreach {x y l down} [list -10.5 $rw_y $rw_l 1 10.5 $rw_y $rw_l 1 -13.0 $rr_y $rr_l 0 13.0 $rr_y $rr_l 0] {
    set up [head $x $y $l 1]
    set low [head $x $y $l -1]
    box values [expr {$x - 0.18}]um [expr {$low}]um [expr {$x + 0.18}]um [expr {$up}]um
    paint m2
    if {$down} {
        # on the line of the ground stub of the NMOS below
        set sx [expr {$x < 0 ? -11.455 : 11.625}]
        box values [expr {min($x, $sx) - 0.2}]um [expr {$low - 0.2}]um [expr {max($x, $sx) + 0.2}]um [expr {$low + 0.2}]um
        paint m2
        via2 GND $sx $low
        stub GND $sx $low chn 0.45
    } else {
        via2 GND $x $up
        stub GND $x $up chr 0.45
    }
}

# Loads RLA and RLB side by side on the axis between two dummies, VCC
# above and the load node below
set rl_l 3.9
foreach {x name} {-7.5 RDL0 -2.5 RLA 2.5 RLB 7.5 RDL1} {
    resistor $name 4 $rl_l $x $rl_y
}
foreach {x net supply_x load_x} {-2.5 load_a -1.1 -3.9 2.5 load_b 1.1 3.9} {
    via2 VCC $supply_x [head $x $rl_y $rl_l 1]
    stub VCC $supply_x [head $x $rl_y $rl_l 1] chr 0.45
    via2 $net $load_x [head $x $rl_y $rl_l -1]
    stub $net $load_x [head $x $rl_y $rl_l -1] chr 0.45
}
foreach {x sx} {-7.5 -8.7 7.5 8.7} {
    set up [head $x $rl_y $rl_l 1]
    set low [head $x $rl_y $rl_l -1]
    box values [expr {$x - 0.18}]um [expr {$low}]um [expr {$x + 0.18}]um [expr {$up}]um
    paint m2
    via2 GND $sx $up
    stub GND $sx $up chr 0.45
}

# ----------------------------------------------------------------------------
# HBT row: the current-mode pair on the axis, followers outside it
# ----------------------------------------------------------------------------

hbt -3.35  $q_y {load_a chr} {reference chr} {tail chq}
hbt  3.35  $q_y {load_b chr} {window chr}    {tail chq} 1
hbt -10.05 $q_y {VCC chr}    {load_a chr}    {SEL_A chq}
hbt -16.75 $q_y {VCC chr}    {load_a chr}    {SEL_A chq}
hbt  10.05 $q_y {VCC chr}    {load_b chr}    {SEL_B chq} 1
hbt  16.75 $q_y {VCC chr}    {load_b chr}    {SEL_B chq} 1

# ----------------------------------------------------------------------------
# Sink row: follower sinks and ILS
# ----------------------------------------------------------------------------

mos n MEA 6 16 -16.0 $s_y {SEL_A chq}    {NB_EF chs} {ef_source_a chs}
mos n MLS 6 16   0.0 $s_y {ls_drain chs} {NB_LS chs} {ls_source chs}
mos n MEB 6 16  16.0 $s_y {SEL_B chq}    {NB_EF chs} {ef_source_b chs} 1

# ----------------------------------------------------------------------------
# Switch row: source switches and the cascode
# ----------------------------------------------------------------------------

set ground [list GND rail [track_y rail GND]]
mos n MEAS 6 4 -16.0 $w_y {ef_source_a chs} {PDB chw} $ground
mos n MLSS 6 4  -6.0 $w_y {ls_source chs}   {PDB chw} $ground
mos n MLC  6 2   0.0 $w_y {tail chq}        {cascode_gate chr} {ls_drain chs}
mos n MEBS 6 4  16.0 $w_y {ef_source_b chs} {PDB chw} $ground 1

# Follower bleeds beside the rows, SEL below and the sink's source above
set rb_l 27.0
set rb_y [expr {($q_y + $w_y) / 2.0}]
foreach {x sel source} {-24.5 SEL_A ef_source_a 24.5 SEL_B ef_source_b} {
    resistor RB[string index $sel end] 0.5 $rb_l $x $rb_y
    foreach end {-1 1} {
        set hy [head $x $rb_y $rb_l $end]
        box values [expr {$x - 0.3}]um [expr {$hy - 0.2}]um [expr {$x + 0.3}]um [expr {$hy + 0.2}]um
        paint m2
    }
    via2 $sel $x [head $x $rb_y $rb_l -1]
    stub $sel $x [head $x $rb_y $rb_l -1] chq 0.45
    via2 $source $x [head $x $rb_y $rb_l 1]
    stub $source $x [head $x $rb_y $rb_l 1] chs 0.45
}

# ----------------------------------------------------------------------------
# Trunks, substrate ties and pins
# ----------------------------------------------------------------------------

foreach x {-37.5 37.5} {
    trunk VCC $x {chn chr} $vcc_rail
    square via3 VCC $x $vcc_rail 0.3
    trunk GND [expr {$x > 0 ? 36.5 : -36.5}] {chn chr} "" [track_y rail GND]
    square via3 GND [expr {$x > 0 ? 36.5 : -36.5}] [track_y rail GND] 0.3
}
trunk PDB      -35.5 {chn chw} 0.4
trunk NB_EF    -34.5 {chs} 0.4
trunk NB_LS     35.5 {chs} 0.4
trunk EN_TAIL  -33.5 {chn chw}
trunk EN_FULL  -32.5 {chn chw}
foreach net {CTRL PD ECO} {
    dict lappend reach [list chn $net] [expr {$left + 0.3}]
}

# Steering levels rise on metal5 to the top edge
foreach {net x via} {SEL_A -3.0 -5.2 SEL_B 3.0 5.2} {
    set ty [track_y chq $net]
    via3 $net $via $ty
    dict lappend reach [list chq $net] $via
    via4 $net $via $ty
    wire m5 $net [expr {min($x, $via) - 0.5}] [expr {$ty - 0.3}] [expr {max($x, $via) + 0.5}] [expr {$ty + 0.3}]
    wire m5 $net [expr {$x - 0.5}] $ty [expr {$x + 0.5}] $top
}
foreach {net x} {EN_TAIL -12.0 EN_FULL -10.0} {
    set ty [track_y chw $net]
    via3 $net $x $ty
    dict lappend reach [list chw $net] $x
    wire m4 $net [expr {$x - 0.15}] $ty [expr {$x + 0.15}] [expr {$top - 0.4}]
    square via3 $net $x [expr {$top - 0.6}] 0.3
    wire m3 $net [expr {$x - 0.5}] [expr {$top - 1.0}] [expr {$x + 0.5}] $top
}

tracks
check

# Substrate ties: diffusion contact, via1 and via2 side by side under a
# ground track, none stacked on another
proc tie {x y} {
    box values [expr {$x - 2.0}]um [expr {$y - 0.5}]um [expr {$x - 0.4}]um [expr {$y + 0.5}]um
    paint psd
    box values [expr {$x - 1.8}]um [expr {$y - 0.3}]um [expr {$x - 0.6}]um [expr {$y + 0.3}]um
    paint psc
    box values [expr {$x - 1.8}]um [expr {$y - 0.3}]um [expr {$x + 0.6}]um [expr {$y + 0.3}]um
    paint m1
    box values [expr {$x - 0.2}]um [expr {$y - 0.2}]um [expr {$x + 0.2}]um [expr {$y + 0.2}]um
    paint via1
    box values [expr {$x - 0.3}]um [expr {$y - 0.3}]um [expr {$x + 1.8}]um [expr {$y + 0.3}]um
    paint m2
    box values [expr {$x + 0.9}]um [expr {$y - 0.2}]um [expr {$x + 1.7}]um [expr {$y + 0.2}]um
    paint via2
}
foreach x {-30.0 -10.0 10.0 30.0} {
    tie $x [track_y chn GND]
}
foreach x {-30.0 -20.0 0.0 20.0 30.0} {
    tie $x [track_y rail GND]
}

pin VCC     m3 -1.0 $vcc_low 1.0 $vcc_high
pin GND     m3 -1.0 $gnd_low 1.0 $gnd_high
pin SEL_A   m5 -3.5 [expr {$top - 0.6}] -2.5 $top
pin SEL_B   m5  2.5 [expr {$top - 0.6}]  3.5 $top
pin EN_TAIL m3 -12.5 [expr {$top - 1.0}] -11.5 $top
pin EN_FULL m3 -10.5 [expr {$top - 1.0}] -9.5 $top
foreach {net y} [list CTRL [track_y chn CTRL] ECO [track_y chn ECO] PD [track_y chn PD]] {
    pin $net m3 $left [expr {$y - 0.25}] [expr {$left + 0.6}] [expr {$y + 0.25}]
}
foreach {net x} {PDB -35.5 NB_EF -34.5 NB_LS 35.5} {
    wire m3 $net [expr {$x - 0.3}] 0 [expr {$x + 0.3}] 0.8
    square via3 $net $x 0.4 0.3
    pin $net m3 [expr {$x - 0.3}] 0 [expr {$x + 0.3}] 0.8
}
puts "ctrl_driver: top edge at $top"

finish ctrl_driver
