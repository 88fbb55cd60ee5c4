# ============================================================================
# envelope_test.tcl        Tests of the envelope measurement
# ============================================================================

source [file join $here .. tcl envelope.tcl]

set scratch [file join $here .. build tests]
file mkdir $scratch

set pi [expr {acos(-1.0)}]
set carrier 24.125e9
set turn 0.0

# ----------------------------------------------------------------------------
# Synthetic records
# ----------------------------------------------------------------------------

# Envelope shapes, 0 before and 1 after, with the given 10-90 time
proc logistic {t centre rise} {
    set scale [expr {$rise / (2.0 * log(9.0))}]
    return [expr {1.0 / (1.0 + exp(-($t - $centre) / $scale))}]
}

proc first_order {t begin rise} {
    set scale [expr {$rise / log(9.0)}]
    if {$t <= $begin} {
        return 0.0
    }
    return [expr {1.0 - exp(-($t - $begin) / $scale)}]
}

# Write a record like ngspice's wrdata, with a 0.5 ps step. Each column is
# a Tcl expression of t, the carrier wave and the carrier turned by 'turn'.
proc write_record {path columns expressions stop} {
    global pi carrier phase turn
    set handle [open $path w]
    puts $handle " time  [join $columns "  "]"
    for {set k 0} {$k * 0.5e-12 <= $stop} {incr k} {
        set t [expr {$k * 0.5e-12}]
        set carrier_wave [expr {sin(2.0 * $pi * $carrier * $t + $phase)}]
        set turned_wave [expr {sin(2.0 * $pi * $carrier * $t + $phase + $turn)}]
        set row [format %.10e $t]
        foreach expression $expressions {
            append row "  " [format %.10e [expr $expression]]
        }
        puts $handle $row
    }
    close $handle
}

# Control step through 50 ohm, 30 ps 10-90, falling at 'at'
proc control_fall {t at} {
    return [expr {2.5 * (1.0 - [logistic $t $at 30e-12])}]
}

proc control_rise {t at} {
    return [expr {2.5 * [logistic $t $at 30e-12]}]
}

proc within {value expected share} {
    return [expr {abs($value - $expected) <= $share * abs($expected)}]
}

# ----------------------------------------------------------------------------
# Edges at eight carrier phases
# ----------------------------------------------------------------------------

proc shaped {shape t at rise} {
    if {$shape eq "logistic"} {
        return [logistic $t $at $rise]
    }
    return [first_order $t [expr {$at - 0.3 * $rise}] $rise]
}

foreach rise {40e-12 60e-12 100e-12} {
    set label [expr {int(round($rise * 1e12))}]
    foreach shape {logistic first_order} {
        for {set step 0} {$step < 8} {incr step} {
            set phase [expr {$step * $pi / 4.0}]
            set path [file join $scratch edge_$shape${label}_$step.dat]
            write_record $path {ctrl outa outb} \
                [list {[control_fall $t 400e-12]} \
                     "\[shaped $shape \$t 600e-12 $rise\] * \$carrier_wave" \
                     "(1.0 - \[shaped $shape \$t 600e-12 $rise\]) * 0.7 * \$carrier_wave"] 1.1e-9
            set entry [lindex [envelope::edge_figures [envelope::prepare $path]] 0]
            set name "${shape}_${label}ps_phase[expr {$step * 45}]"
            report rise_$name [within [dict get $entry rise] $rise 0.05] \
                "read [format %.2f [expr {[dict get $entry rise] * 1e12}]] ps"
            report fall_$name [within [dict get $entry fall] $rise 0.05] \
                "read [format %.2f [expr {[dict get $entry fall] * 1e12}]] ps"
        }
    }
}

# ----------------------------------------------------------------------------
# Fast drop into a slow tail, the carrier phase turning
# ----------------------------------------------------------------------------

# The old pair's output, as in rise_fast at tt: the envelope drops by 88
# percent in a 34 ps logistic, and a tail of 11.5 percent, 35 degrees away
# in phase, stays flat for 70 ps and then decays as 1/t. The carrier phase
# turns by 31 degrees over the drop, and the 10 percent point falls where
# the drop bends into the tail. The rise is the same shape forward in time.
set drop_share 0.115
set drop_time  34e-12
set tail_time  70e-12
set tail_turn  [expr {-35.0 * $pi / 180.0}]

proc drop_parts {t at direction} {
    global drop_share drop_time tail_time
    set rise [logistic $t $at $drop_time]
    set soft 8e-12
    set since [expr {$soft * log(1.0 + exp(($t - $at) / $soft))}]
    set decay [expr {1.0 / sqrt(1.0 + pow($since / $tail_time, 2))}]
    if {$direction < 0} {
        return [list [expr {(1.0 - $drop_share) * (1.0 - $rise)}] [expr {$drop_share * $decay}]]
    }
    return [list [expr {(1.0 - $drop_share) * $rise}] [expr {$drop_share * $rise * (1.0 - $decay)}]]
}

proc drop_envelope {t at direction} {
    global tail_turn
    lassign [drop_parts $t $at $direction] main tail
    return [expr {sqrt($main * $main + $tail * $tail + 2.0 * $main * $tail * cos($tail_turn))}]
}

# Exact 10-90 time of a monotonic envelope, with its levels read over the
# measurement's windows around 'centre' and its points found by bisection
proc exact_edge {function centre} {
    set levels {}
    foreach from {-210e-12 150e-12} {
        set total 0.0
        for {set k 0} {$k <= 1200} {incr k} {
            set total [expr {$total + [{*}$function [expr {$centre + $from + $k * 0.05e-12}]]}]
        }
        lappend levels [expr {$total / 1201}]
    }
    lassign $levels initial final
    set points {}
    foreach share {0.1 0.9} {
        set level [expr {$initial + $share * ($final - $initial)}]
        set low [expr {$centre - 150e-12}]
        set high [expr {$centre + 150e-12}]
        for {set k 0} {$k < 60} {incr k} {
            set middle [expr {0.5 * ($low + $high)}]
            if {([{*}$function $middle] - $level) * ($final - $initial) < 0} {
                set low $middle
            } else {
                set high $middle
            }
        }
        lappend points [expr {0.5 * ($low + $high)}]
    }
    return [expr {[lindex $points 1] - [lindex $points 0]}]
}

# The selected port's middle crossing, where the measurement puts the
# transition, found by bisection on its exact envelope
proc exact_middle {function low high} {
    set middle_level [expr {0.5 * ([{*}$function $low] + [{*}$function $high])}]
    for {set k 0} {$k < 60} {incr k} {
        set middle [expr {0.5 * ($low + $high)}]
        if {[{*}$function $middle] < $middle_level} {
            set low $middle
        } else {
            set high $middle
        }
    }
    return [expr {0.5 * ($low + $high)}]
}

set turn $tail_turn
proc drop_envelope_fall {t} {
    return [drop_envelope $t 600e-12 -1]
}
proc drop_envelope_rise {t} {
    return [drop_envelope $t 600e-12 1]
}
set expected_fall [exact_edge drop_envelope_fall 600e-12]
set expected_rise [exact_edge drop_envelope_rise [exact_middle drop_envelope_rise 300e-12 1000e-12]]
for {set step 0} {$step < 8} {incr step} {
    set phase [expr {$step * $pi / 4.0}]
    set path [file join $scratch drop_tail_fall_$step.dat]
    write_record $path {ctrl outa outb} \
        {{[control_fall $t 400e-12]}
         {[logistic $t 600e-12 40e-12] * $carrier_wave}
         {[lindex [drop_parts $t 600e-12 -1] 0] * $carrier_wave + [lindex [drop_parts $t 600e-12 -1] 1] * $turned_wave}} 1.1e-9
    set entry [lindex [envelope::edge_figures [envelope::prepare $path]] 0]
    report drop_tail_fall_phase[expr {$step * 45}] [within [dict get $entry fall] $expected_fall 0.05] \
        "read [format %.2f [expr {[dict get $entry fall] * 1e12}]] ps against [format %.2f [expr {$expected_fall * 1e12}]] ps"

    set path [file join $scratch drop_tail_rise_$step.dat]
    write_record $path {ctrl outa outb} \
        {{[control_rise $t 400e-12]}
         {(1.0 - [logistic $t 600e-12 40e-12]) * 0.8 * $carrier_wave}
         {[lindex [drop_parts $t 600e-12 1] 0] * $carrier_wave + [lindex [drop_parts $t 600e-12 1] 1] * $turned_wave}} 1.1e-9
    set entry [lindex [envelope::edge_figures [envelope::prepare $path]] 0]
    report drop_tail_rise_phase[expr {$step * 45}] [within [dict get $entry rise] $expected_rise 0.05] \
        "read [format %.2f [expr {[dict get $entry rise] * 1e12}]] ps against [format %.2f [expr {$expected_rise * 1e12}]] ps"
}
set turn 0.0

# ----------------------------------------------------------------------------
# Scale, direction and delay
# ----------------------------------------------------------------------------

set phase 0.3

# A 120 ps edge reads twice the 60 ps one, so a factor of 2 is caught
set path [file join $scratch edge_120ps.dat]
write_record $path {ctrl outa outb} \
    {{[control_fall $t 400e-12]} {[logistic $t 550e-12 120e-12] * $carrier_wave} {(1.0 - [logistic $t 550e-12 120e-12]) * $carrier_wave}} 1.4e-9
set entry [lindex [envelope::edge_figures [envelope::prepare $path]] 0]
report rise_logistic_120ps [within [dict get $entry rise] 120e-12 0.05] \
    "read [format %.2f [expr {[dict get $entry rise] * 1e12}]] ps"

# Port A rises in 60 ps while port B falls in 150 ps, so swapped edges are caught
set path [file join $scratch edge_unequal_a.dat]
write_record $path {ctrl outa outb} \
    {{[control_fall $t 400e-12]} {[logistic $t 520e-12 60e-12] * $carrier_wave} {(1.0 - [logistic $t 560e-12 150e-12]) * 0.8 * $carrier_wave}} 1.4e-9
set entry [lindex [envelope::edge_figures [envelope::prepare $path]] 0]
report unequal_select_a_rise [within [dict get $entry rise] 60e-12 0.05] \
    "rise [format %.2f [expr {[dict get $entry rise] * 1e12}]] ps"
report unequal_select_a_fall [within [dict get $entry fall] 150e-12 0.05] \
    "fall [format %.2f [expr {[dict get $entry fall] * 1e12}]] ps"
report unequal_select_a_delay [within [dict get $entry delay] 120e-12 0.03] \
    "delay [format %.2f [expr {[dict get $entry delay] * 1e12}]] ps"
report unequal_select_a_release [within [dict get $entry release] 160e-12 0.03] \
    "release [format %.2f [expr {[dict get $entry release] * 1e12}]] ps"

# The same with CTRL rising, so port B is the selected one
set path [file join $scratch edge_unequal_b.dat]
write_record $path {ctrl outa outb} \
    {{[control_rise $t 400e-12]} {(1.0 - [logistic $t 560e-12 150e-12]) * 0.8 * $carrier_wave} {[logistic $t 520e-12 60e-12] * $carrier_wave}} 1.4e-9
set entry [lindex [envelope::edge_figures [envelope::prepare $path]] 0]
report unequal_select_b_rise [within [dict get $entry rise] 60e-12 0.05] \
    "rise [format %.2f [expr {[dict get $entry rise] * 1e12}]] ps"
report unequal_select_b_fall [within [dict get $entry fall] 150e-12 0.05] \
    "fall [format %.2f [expr {[dict get $entry fall] * 1e12}]] ps"
report unequal_select_b_port [expr {[dict get $entry selected] eq "outb"}] \
    "selected [dict get $entry selected]"
report unequal_select_b_release [within [dict get $entry release] 160e-12 0.03] \
    "release [format %.2f [expr {[dict get $entry release] * 1e12}]] ps"

# A train whose output lags CTRL by 450 ps of each 500 ps, so every plateau
# must be read around the output's transitions, not CTRL's
set path [file join $scratch train_late.dat]
write_record $path {ctrl outa outb} \
    {{[control_fall $t 300e-12] + [control_rise $t 800e-12] + [control_fall $t 1300e-12] - 2.5}
     {([logistic $t 750e-12 60e-12] - [logistic $t 1250e-12 60e-12] + [logistic $t 1750e-12 60e-12]) * $carrier_wave}
     {(1.0 - [logistic $t 750e-12 90e-12] + [logistic $t 1250e-12 60e-12] - [logistic $t 1750e-12 90e-12]) * $carrier_wave}} 2.3e-9
set figures [envelope::edge_figures [envelope::prepare $path]]
report train_late_count [expr {[llength $figures] == 3}] "read [llength $figures] edges"
foreach entry $figures number {1 2 3} {
    report train_late_rise$number [within [dict get $entry rise] 60e-12 0.05] \
        "rise [format %.2f [expr {[dict get $entry rise] * 1e12}]] ps"
    report train_late_delay$number [within [dict get $entry delay] 450e-12 0.02] \
        "delay [format %.2f [expr {[dict get $entry delay] * 1e12}]] ps"
}

# Edges 456 and 622 ps apart, 11 and 15 carrier periods, on an envelope
# that creeps up by 15 percent over 300 ps after each transition. Every
# edge must read the same, the last one included, because the levels sit
# at fixed offsets from each transition.
proc creeping {t at} {
    if {$t <= $at} {
        return [logistic $t $at 50e-12]
    }
    return [expr {[logistic $t $at 50e-12] * (0.85 + 0.15 * (1.0 - exp(-($t - $at) / 300e-12)))}]
}
set second [expr {600e-12 + 11.0 / $carrier}]
set third  [expr {600e-12 + 26.0 / $carrier}]
set path [file join $scratch train_uneven.dat]
write_record $path {ctrl outa outb} \
    [list "\[control_fall \$t 300e-12\] + \[control_rise \$t [expr {$second - 300e-12}]\] + \[control_fall \$t [expr {$third - 300e-12}]\] - 2.5" \
         "(\[creeping \$t 600e-12\] * (1.0 - \[logistic \$t $second 50e-12\]) + \[creeping \$t $third\]) * \$carrier_wave" \
         "(1.0 - \[logistic \$t 600e-12 50e-12\] + \[creeping \$t $second\] * (1.0 - \[logistic \$t $third 50e-12\])) * \$carrier_wave"] 2.0e-9
set figures [envelope::edge_figures [envelope::prepare $path]]
set rises {}
foreach entry $figures {
    lappend rises [dict get $entry rise]
}
set spread [expr {([tcl::mathfunc::max {*}$rises] - [tcl::mathfunc::min {*}$rises]) / [tcl::mathfunc::min {*}$rises]}]
report train_uneven_same_reading [expr {[llength $rises] == 3 && $spread < 0.005}] \
    "rises [join [lmap value $rises {format %.2f [expr {$value * 1e12}]}] {, }] ps"

# Common mode stepping by 60 mV on port A and -40 mV on port B at every
# transition, and the reverse, so a swapped port or a factor of 2 is caught.
# The common mode moves 40 ps ahead of the envelope, as the old pair turns
# off before the new one conducts.
foreach name {cm_a60_b40 cm_a40_b60} step_a {0.06 0.04} step_b {-0.04 -0.06} {
    set path [file join $scratch $name.dat]
    set states {([logistic $t 560e-12 30e-12] - [logistic $t 1060e-12 30e-12])}
    write_record $path {ctrl outa outb cma cmb} \
        [list {[control_fall $t 300e-12] + [control_rise $t 800e-12] - 2.5} \
             {([logistic $t 600e-12 50e-12] - [logistic $t 1100e-12 50e-12]) * $carrier_wave} \
             {(1.0 - [logistic $t 600e-12 50e-12] + [logistic $t 1100e-12 50e-12]) * $carrier_wave} \
             "$step_a * $states + 0.002 * \$carrier_wave" "$step_b * $states"] 1.6e-9
    set figures [envelope::edge_figures [envelope::prepare $path]]
    foreach entry $figures number {1 2} sign {1 -1} {
        report ${name}_edge${number} \
            [expr {[within [dict get $entry cma] [expr {$sign * $step_a}] 0.02] && [within [dict get $entry cmb] [expr {$sign * $step_b}] 0.02]}] \
            "read [format %.1f [expr {[dict get $entry cma] * 1e3}]] and [format %.1f [expr {[dict get $entry cmb] * 1e3}]] mV"
    }
}

# An edge whose settled window runs past the end of the record must fail
set path [file join $scratch edge_late.dat]
write_record $path {ctrl outa outb} \
    {{[control_fall $t 300e-12]} {[logistic $t 800e-12 60e-12] * $carrier_wave} {(1.0 - [logistic $t 800e-12 60e-12]) * $carrier_wave}} 0.95e-9
if {[catch {envelope::edge_figures [envelope::prepare $path]} message]} {
    report edge_late_record [string match "*end of the record*" $message] "message: $message"
} else {
    report edge_late_record 0 "no error"
}

# ----------------------------------------------------------------------------
# Records cut short
# ----------------------------------------------------------------------------

# A train like the rise benches': five CTRL edges from 0.8 ns, 12.125
# carrier periods apart, the output 80 ps behind, in a 4.0 ns record
set spacing [expr {12.125 / $carrier}]
set train_edges [lmap k {0 1 2 3 4} {expr {0.8e-9 + $k * $spacing}}]
proc train_control {t edges} {
    set level 0.0
    set sign 1
    foreach edge $edges {
        set level [expr {$level + $sign * [logistic $t $edge 30e-12]}]
        set sign [expr {-$sign}]
    }
    return [expr {2.5 * $level}]
}

# Envelope of one port over a train whose transitions lag CTRL by 'lag'.
# CTRL rising selects port B. The deselected port drops to the residual
# given for that edge and stays there.
proc train_port {t edges lag port residuals} {
    set level [expr {$port eq "outa" ? 1.0 : [lindex $residuals end]}]
    set envelope $level
    foreach edge $edges residual $residuals number [lsearch -all $edges *] {
        set selected [expr {$number % 2 == 0 ? "outb" : "outa"}]
        set next [expr {$port eq $selected ? 1.0 : $residual}]
        set envelope [expr {$envelope + ($next - $level) * [logistic $t [expr {$edge + $lag}] 40e-12]}]
        set level $next
    }
    return $envelope
}

set phase 0.7
set path [file join $scratch train_full.dat]
set residuals {0.01 0.01 0.01 0.01 0.01}
write_record $path {ctrl outa outb cma cmb} \
    [list "\[train_control \$t {$train_edges}\]" \
         "\[train_port \$t {$train_edges} 80e-12 outa {$residuals}\] * \$carrier_wave" \
         "\[train_port \$t {$train_edges} 80e-12 outb {$residuals}\] * \$carrier_wave" \
         {1.5} {1.5}] 4.0e-9
set figures [envelope::edge_figures [envelope::prepare $path {edges 5 end 4.0e-9}]]
report record_planned_full [expr {[llength $figures] == 5}] "read [llength $figures] edges"

# Cut to its first 4500 and 5500 lines, the record holds 3 and 4 edges
proc cut_record {source target count} {
    set input [open $source r]
    set output [open $target w]
    for {set k 0} {$k < $count && [gets $input line] >= 0} {incr k} {
        puts $output $line
    }
    close $input
    close $output
}
foreach count {4500 5500} {
    set cut [file join $scratch train_cut_$count.dat]
    cut_record $path $cut $count
    expect_error record_cut_${count}_edges \
        {envelope::main [list edges -edges 5 -end 4.0e-9 $cut]} "*stops at * ns, short of its planned end at 4 ns"
    expect_error record_cut_${count}_train \
        {envelope::main [list train -edges 5 -end 4.0e-9 $cut]} "*short of its planned end*"
    expect_error record_cut_${count}_contrast \
        {envelope::main [list contrast -edges 5 -end 4.0e-9 $cut]} "*short of its planned end*"
    expect_error record_cut_${count}_width \
        {envelope::main [list width -edges 5 -end 4.0e-9 $cut fast]} "*short of its planned end*"
}

# Full length, but the last CTRL edge of the five is missing
set path [file join $scratch train_four.dat]
write_record $path {ctrl outa outb} \
    [list "\[train_control \$t {[lrange $train_edges 0 3]}\]" \
         "\[train_port \$t {[lrange $train_edges 0 3]} 80e-12 outa {0.01 0.01 0.01 0.01}\] * \$carrier_wave" \
         "\[train_port \$t {[lrange $train_edges 0 3]} 80e-12 outb {0.01 0.01 0.01 0.01}\] * \$carrier_wave"] 4.0e-9
expect_error record_four_edges \
    {envelope::main [list edges -edges 5 -end 4.0e-9 $path]} "*its bench drives 5 CTRL edges, the record holds 4"

# Every command needs both, and each of its own records
set path [file join $scratch train_full.dat]
expect_error record_no_end {envelope::main [list edges -edges 5 $path]} "*needs -end*"
expect_error record_no_edges {envelope::main [list steering -end 4.0e-9 $path]} "*needs -edges*"
expect_error record_bad_end {envelope::main [list edges -edges 5 -end 4ns $path]} "-end takes*"

# ----------------------------------------------------------------------------
# Isolation during a train
# ----------------------------------------------------------------------------

# The old port keeps a residual after each edge, 30, 34, 38, 32 and 36 dB
# below the new port, and the same in the reverse order, so the worst is
# the first edge of one record and the last of the other
set phase 1.9
foreach name {train_isolation_up train_isolation_down} decibels {{30 34 38 32 36} {36 32 38 34 30}} {
    set residuals [lmap value $decibels {expr {pow(10.0, -$value / 20.0)}}]
    set path [file join $scratch $name.dat]
    write_record $path {ctrl outa outb} \
        [list "\[train_control \$t {$train_edges}\]" \
             "\[train_port \$t {$train_edges} 80e-12 outa {$residuals}\] * \$carrier_wave" \
             "\[train_port \$t {$train_edges} 80e-12 outb {$residuals}\] * \$carrier_wave"] 3.5e-9
    set entries [envelope::train_isolation $path [envelope::prepare $path {edges 5 end 3.5e-9}] 500e-12 40e-12]
    set values [lmap entry $entries {dict get $entry isolation}]
    set ok [expr {[llength $values] == 5}]
    foreach value $values expected $decibels {
        if {$value eq "" || abs($value - $expected) > 0.2} {
            set ok 0
        }
    }
    report ${name}_edges $ok "read [join [lmap value $values {format %.2f $value}] {, }] dB"
    report ${name}_worst [expr {abs([envelope::worst $values] - 30.0) < 0.2}] "worst [format %.2f [envelope::worst $values]] dB"
}

# Each reading is 500 ps after its CTRL edge, over the carrier period
# before it
set entries [envelope::train_isolation $path [envelope::prepare $path] 500e-12 40e-12]
set offsets [lmap entry $entries edge $train_edges {expr {[dict get $entry time] - $edge}}]
report train_isolation_time [expr {abs([tcl::mathfunc::max {*}$offsets] - 500e-12) < 1e-12 && abs([tcl::mathfunc::min {*}$offsets] - 500e-12) < 1e-12}] \
    "offsets [join [lmap value $offsets {format %.2f [expr {$value * 1e12}]}] {, }] ps"

# Carrier of 0.3 V with a baseband step, a second and a third harmonic
set record {}
set step $envelope::step
for {set k 0} {$k < 640} {incr k} {
    set t [expr {$k * $step}]
    lappend record [expr {0.3 * sin(2.0 * $pi * $carrier * $t + 0.4) + 0.05 + 0.03 * sin(4.0 * $pi * $carrier * $t) + 0.02 * cos(6.0 * $pi * $carrier * $t)}]
}
set amplitude [envelope::carrier_amplitude $record 0.0 $step $carrier [expr {400 * $step}]]
report carrier_amplitude_harmonics [within $amplitude 0.3 0.001] "read [format %.5f $amplitude] V"

# An output only 20 ps behind CTRL rises again within the reading, which
# must fail rather than read the next transition
set path [file join $scratch train_isolation_early.dat]
write_record $path {ctrl outa outb} \
    [list "\[train_control \$t {$train_edges}\]" \
         "\[train_port \$t {$train_edges} 20e-12 outa {0.02 0.02 0.02 0.02 0.02}\] * \$carrier_wave" \
         "\[train_port \$t {$train_edges} 20e-12 outb {0.02 0.02 0.02 0.02 0.02}\] * \$carrier_wave"] 3.5e-9
expect_error train_isolation_next_edge \
    {envelope::train_isolation $path [envelope::prepare $path] 500e-12 40e-12} "*of the next transition*"

# ----------------------------------------------------------------------------
# Steering skew
# ----------------------------------------------------------------------------

# SEL_B lags SEL_A by 8 ps on the first edge and leads it by 5 ps on the
# second, with unequal levels
set path [file join $scratch steering.dat]
write_record $path {ctrl sel_a sel_b} \
    {{[control_rise $t 300e-12] - [control_rise $t 800e-12] + 0.0 * $carrier_wave}
     {1.40 + 0.25 * (1.0 - [logistic $t 600e-12 30e-12] + [logistic $t 1110e-12 30e-12])}
     {1.39 + 0.27 * ([logistic $t 608e-12 30e-12] - [logistic $t 1105e-12 30e-12])}} 1.5e-9
set values [envelope::steering_skew $path]
report steering_count [expr {[llength $values] == 2}] "read [llength $values] values"
report steering_first [expr {abs([lindex $values 0] - 8e-12) < 0.3e-12}] "read [format %.2f [expr {[lindex $values 0] * 1e12}]] ps"
report steering_second [expr {abs([lindex $values 1] - 5e-12) < 0.3e-12}] "read [format %.2f [expr {[lindex $values 1] * 1e12}]] ps"

# Levels that move the wrong way for CTRL, as with crossed columns, must fail
set path [file join $scratch steering_crossed.dat]
write_record $path {ctrl sel_a sel_b} \
    {{[control_rise $t 300e-12] + 0.0 * $carrier_wave}
     {1.40 + 0.25 * [logistic $t 600e-12 30e-12]}
     {1.65 - 0.25 * [logistic $t 600e-12 30e-12]}} 1.0e-9
if {[catch {envelope::steering_skew $path} message]} {
    report steering_crossed [string match "SEL_A*" $message] "message: $message"
} else {
    report steering_crossed 0 "no error"
}

# ----------------------------------------------------------------------------
# Isolated wavelets
# ----------------------------------------------------------------------------

# A high pulse at 5.2 ns and a low pulse at 11.7 ns, both 500 ps, after
# 5.2 ns of idle. The wavelets are width_b and width_a wide at 50 percent,
# the first with logistic edges, the second with first-order ones.
proc isolated {t width_a width_b} {
    set pulse_b [expr {[logistic $t 5.5e-9 60e-12] - [logistic $t [expr {5.5e-9 + $width_b}] 80e-12]}]
    set scale [expr {60e-12 / log(9.0)}]
    set begin [expr {12.0e-9 - $scale * log(2.0)}]
    set end [expr {$begin + $width_a}]
    set pulse_a [expr {[first_order $t $begin 60e-12] - [first_order $t $end 60e-12]}]
    return [list $pulse_a $pulse_b]
}
foreach name {isolated_a470_b460 isolated_a460_b470} width_a {470e-12 460e-12} width_b {460e-12 470e-12} {
    set path [file join $scratch $name.dat]
    write_record $path {ctrl outa outb} \
        [list {[control_rise $t 5.2e-9] - [control_rise $t 5.7e-9] + [control_rise $t 6.5e-9] - [control_rise $t 11.7e-9] + [control_rise $t 12.2e-9]} \
             "(0.002 + \[lindex \[isolated \$t $width_a $width_b\] 0\]) * \$carrier_wave" \
             "(0.002 + \[lindex \[isolated \$t $width_a $width_b\] 1\] + \[logistic \$t 6.8e-9 60e-12\] - \[logistic \$t 12.0e-9 60e-12\]) * \$carrier_wave"] 13.0e-9
    set wavelets [envelope::wavelet_widths [envelope::prepare $path]]
    set widths [dict create]
    foreach wavelet $wavelets {
        dict set widths [lindex $wavelet 0] [lindex $wavelet 1]
    }
    report ${name}_count [expr {[llength $wavelets] == 2}] "read [llength $wavelets] wavelets"
    report ${name}_port_a [expr {abs([dict get $widths outa] - $width_a) < 2e-12}] \
        "read [format %.2f [expr {[dict get $widths outa] * 1e12}]] ps"
    report ${name}_port_b [expr {abs([dict get $widths outb] - $width_b) < 2e-12}] \
        "read [format %.2f [expr {[dict get $widths outb] * 1e12}]] ps"
    set control [lindex $wavelets 0 2]
    report ${name}_control [expr {abs($control - 500e-12) < 0.5e-12}] "read [format %.2f [expr {$control * 1e12}]] ps"
}

# Without the low pulse there is no wavelet on port A, which must fail
set path [file join $scratch isolated_one.dat]
write_record $path {ctrl outa outb} \
    {{[control_rise $t 5.2e-9] - [control_rise $t 5.7e-9]}
     {(1.0 - [logistic $t 5.5e-9 60e-12] + [logistic $t 5.96e-9 60e-12]) * $carrier_wave}
     {([logistic $t 5.5e-9 60e-12] - [logistic $t 5.96e-9 60e-12]) * $carrier_wave}} 7.0e-9
if {[catch {envelope::wavelet_widths [envelope::prepare $path]} message]} {
    report isolated_one_port [string match "*one isolated wavelet on each port*" $message] "message: $message"
} else {
    report isolated_one_port 0 "no error"
}

# One wavelet a record, as the isolated bench writes them: port B from a
# CTRL-low idle (460 ps, the record above) and port A from a CTRL-high idle
# (470 ps), read together in both orders. Two records of port B must fail.
set path_a [file join $scratch isolated_only_a.dat]
write_record $path_a {ctrl outa outb} \
    {{2.5 - [control_rise $t 5.2e-9] + [control_rise $t 5.7e-9]}
     {([logistic $t 5.5e-9 60e-12] - [logistic $t 5.97e-9 60e-12]) * $carrier_wave}
     {(1.0 - [logistic $t 5.5e-9 60e-12] + [logistic $t 5.97e-9 60e-12]) * $carrier_wave}} 7.0e-9
foreach name {isolated_records_ba isolated_records_ab} paths [list [list $path $path_a] [list $path_a $path]] {
    set found {}
    foreach record $paths {
        lappend found {*}[envelope::scan_wavelets [envelope::prepare $record]]
    }
    set widths [dict create]
    foreach wavelet [envelope::one_wavelet_a_port $found] {
        dict set widths [lindex $wavelet 0] [lindex $wavelet 1]
    }
    report ${name}_port_a [expr {abs([dict get $widths outa] - 470e-12) < 2e-12}] \
        "read [format %.2f [expr {[dict get $widths outa] * 1e12}]] ps"
    report ${name}_port_b [expr {abs([dict get $widths outb] - 460e-12) < 2e-12}] \
        "read [format %.2f [expr {[dict get $widths outb] * 1e12}]] ps"
}
set found [concat [envelope::scan_wavelets [envelope::prepare $path]] [envelope::scan_wavelets [envelope::prepare $path]]]
if {[catch {envelope::one_wavelet_a_port $found} message]} {
    report isolated_records_bb [string match "*one isolated wavelet on each port*" $message] "message: $message"
} else {
    report isolated_records_bb 0 "no error"
}

# ----------------------------------------------------------------------------
# Contrast and wake-up
# ----------------------------------------------------------------------------

# Output wavelets lag CTRL by 320 ps, more than half their width, so a
# reading at the centre of the CTRL interval would fall on the old state.
# 40 dB on A in the first wavelet, 26 dB on B in the second.
set path [file join $scratch contrast.dat]
write_record $path {ctrl outa outb} \
    {{[control_fall $t 300e-12] + [control_rise $t 800e-12] + [control_fall $t 1300e-12] - 2.5}
     {(0.01 + [logistic $t 620e-12 20e-12] - 0.96 * [logistic $t 1120e-12 20e-12] + 0.95 * [logistic $t 1620e-12 20e-12]) * $carrier_wave}
     {(1.0 - 0.99 * [logistic $t 620e-12 20e-12] + 0.99 * [logistic $t 1120e-12 20e-12] - 0.99 * [logistic $t 1620e-12 20e-12]) * $carrier_wave}} 2.0e-9
set values [envelope::contrast [envelope::prepare $path]]
report contrast_count [expr {[llength $values] == 2}] "read [llength $values] values"
report contrast_port_a [within [lindex $values 0] 40.0 0.02] "read [lindex $values 0] dB"
report contrast_port_b [within [lindex $values 1] 26.0 0.02] "read [lindex $values 1] dB"

# A dip to 0.5 between levels of 1.0 and 0.8 reads against the lower level,
# with the levels in either order: 20 log10(0.5 / 0.8) = -4.08 dB. The floor
# is held for 100 ps, longer than the detector's kernel.
proc notch {t first second} {
    if {$t < 1.2e-9} {
        return $first
    } elseif {$t < 1.35e-9} {
        return [expr {$first + (0.5 - $first) * ($t - 1.2e-9) / 0.15e-9}]
    } elseif {$t < 1.45e-9} {
        return 0.5
    } elseif {$t < 1.6e-9} {
        return [expr {0.5 + ($second - 0.5) * ($t - 1.45e-9) / 0.15e-9}]
    }
    return $second
}
foreach name {dip_high_to_low dip_low_to_high} first {1.0 0.8} second {0.8 1.0} {
    set path [file join $scratch $name.dat]
    write_record $path {eco out} \
        [list {2.5 * [logistic $t 1e-9 30e-12]} "\[notch \$t $first $second\] * \$carrier_wave"] 3e-9
    set values [envelope::dip $path 200e-12]
    set expected [expr {20.0 * log10(0.5 / 0.8)}]
    report $name [expr {[llength $values] == 1 && abs([lindex $values 0] - $expected) < 0.2}] \
        "read $values dB against [format %.2f $expected] dB"
}

# Amplitude 0.1 V settling as 1 - exp(-t / 2 ns) after PD falls at 2 ns, so
# it enters the 1 dB band at 2 ns ln(1 / (1 - 10^(-1/20)))
set phase 1.1
set reference [file join $scratch wake_reference.dat]
write_record $reference {pd out} {{0.0} {0.1 * $carrier_wave}} 6e-9
set path [file join $scratch wake.dat]
write_record $path {pd out} \
    {{2.5 * (1.0 - [logistic $t 2e-9 30e-12])} {0.1 * [first_order $t 2e-9 [expr {2e-9 * log(9.0)}]] * $carrier_wave}} 12e-9
lassign [envelope::wake $reference $path 1.0] time amplitude
set expected [expr {2e-9 * log(1.0 / (1.0 - pow(10.0, -1.0 / 20.0)))}]
report wake_time [within $time $expected 0.02] "read $time s against $expected s"
report wake_reference [within $amplitude 0.1 0.01] "read $amplitude V"

# A record that never settles reads Inf, not its length
set path [file join $scratch wake_late.dat]
write_record $path {pd out} \
    {{2.5 * (1.0 - [logistic $t 2e-9 30e-12])} {0.05 * $carrier_wave}} 6e-9
lassign [envelope::wake $reference $path 1.0] time amplitude
report wake_unsettled [expr {$time eq "Inf"}] "read $time"

# ----------------------------------------------------------------------------
# Inputs that must fail
# ----------------------------------------------------------------------------

expect_error missing_file {envelope::prepare [file join $scratch absent.dat]} "*missing*"
expect_error garbled_file {envelope::prepare [file join $here cases garbled.dat]} "*not a number*"
expect_error short_row {envelope::prepare [file join $here cases short_row.dat]} "*expected 4 values*"
expect_error missing_column {envelope::prepare [file join $here cases no_outb.dat]} "*no column outb*"
set path [file join $scratch no_edge.dat]
write_record $path {ctrl outa outb} {{2.5} {$carrier_wave} {0.01 * $carrier_wave}} 1e-9
expect_error no_edge {envelope::edge_figures [envelope::prepare $path]} "*swings only*"
expect_error command_line {envelope::main {edges}} "usage:*"

# Records of the steering, dip and wake-up commands cut to half their lines
foreach name {steering dip_high_to_low wake_reference wake} {
    set lines [llength [split [string trim [read [set handle [open [file join $scratch $name.dat]]]]] "\n"]]
    close $handle
    cut_record [file join $scratch $name.dat] [file join $scratch ${name}_cut.dat] [expr {$lines / 2}]
}
expect_error record_cut_steering \
    {envelope::main [list steering -edges 2 -end 1.5e-9 [file join $scratch steering_cut.dat]]} "*short of its planned end at 1.5 ns"
expect_error record_cut_dip \
    {envelope::main [list dip -edges 1 -end 3e-9 [file join $scratch dip_high_to_low_cut.dat]]} "*short of its planned end at 3 ns"
expect_error record_cut_wake \
    {envelope::main [list wake -end 6e-9 $reference -edges 1 -end 12e-9 [file join $scratch wake_cut.dat]]} "*short of its planned end at 12 ns"
expect_error record_cut_wake_reference \
    {envelope::main [list wake -end 6e-9 [file join $scratch wake_reference_cut.dat] -edges 1 -end 12e-9 [file join $scratch wake.dat]]} "*short of its planned end at 6 ns"
expect_error record_wake_edges \
    {envelope::main [list wake -end 6e-9 $reference -edges 2 -end 12e-9 [file join $scratch wake.dat]]} "*its bench drives 2 PD edges, the record holds 1"
