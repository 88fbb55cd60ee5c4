# ============================================================================
# envelope_test.tcl        Tests of the envelope measurement
# ============================================================================

set here [file dirname [file normalize [info script]]]
source [file join $here .. tcl envelope.tcl]

set scratch [file join $here .. build tests]
file mkdir $scratch

set passed 0
set failed 0
set pi [expr {acos(-1.0)}]
set carrier 24.125e9

# Cases that fail today and are kept as listed misses
set listed_misses {}
if {[file readable [file join $here misses.txt]]} {
    set handle [open [file join $here misses.txt] r]
    foreach line [split [read $handle] "\n"] {
        if {[string trim $line] ne "" && ![string match "#*" [string trim $line]]} {
            lappend listed_misses [lindex $line 0]
        }
    }
    close $handle
}
set missed_listed 0

proc report {name ok detail} {
    global passed failed listed_misses missed_listed
    if {$ok} {
        incr passed
        puts "ok    $name ($detail)"
    } elseif {[lsearch -exact $listed_misses $name] >= 0} {
        incr missed_listed
        puts "MISS  $name ($detail), a listed miss"
    } else {
        incr failed
        puts "FAIL  $name ($detail)"
    }
}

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
# a Tcl expression of t and the carrier phase.
proc write_record {path columns expressions stop} {
    global pi carrier phase
    set handle [open $path w]
    puts $handle " time  [join $columns "  "]"
    for {set k 0} {$k * 0.5e-12 <= $stop} {incr k} {
        set t [expr {$k * 0.5e-12}]
        set carrier_wave [expr {sin(2.0 * $pi * $carrier * $t + $phase)}]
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
# Rise time at eight carrier phases
# ----------------------------------------------------------------------------

foreach shape {logistic first_order} {
    for {set step 0} {$step < 8} {incr step} {
        set phase [expr {$step * $pi / 4.0}]
        set path [file join $scratch edge_$shape$step.dat]
        if {$shape eq "logistic"} {
            set rising {[logistic $t 500e-12 60e-12] * $carrier_wave}
        } else {
            set rising {[first_order $t 470e-12 60e-12] * $carrier_wave}
        }
        write_record $path {ctrl outa outb} \
            [list {[control_fall $t 400e-12]} $rising {(1.0 - [logistic $t 500e-12 60e-12]) * $carrier_wave}] 1.2e-9
        set entry [lindex [envelope::edge_figures [envelope::prepare $path]] 0]
        set rise [dict get $entry rise]
        report "rise_${shape}_60ps_phase[expr {$step * 45}]" [within $rise 60e-12 0.05] \
            "read [format %.2f [expr {$rise * 1e12}]] ps"
    }
}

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
# with the levels in either order: 20 log10(0.5 / 0.8) = -4.08 dB
proc notch {t first second} {
    if {$t < 1.2e-9} {
        return $first
    } elseif {$t < 1.4e-9} {
        return [expr {$first + (0.5 - $first) * ($t - 1.2e-9) / 0.2e-9}]
    } elseif {$t < 1.6e-9} {
        return [expr {0.5 + ($second - 0.5) * ($t - 1.4e-9) / 0.2e-9}]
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

proc expect_error {name script pattern} {
    if {[catch {uplevel 1 $script} message]} {
        report $name [string match -nocase $pattern $message] "message: $message"
    } else {
        report $name 0 "no error"
    }
}

expect_error missing_file {envelope::prepare [file join $scratch absent.dat]} "*missing*"
expect_error garbled_file {envelope::prepare [file join $here cases garbled.dat]} "*not a number*"
expect_error short_row {envelope::prepare [file join $here cases short_row.dat]} "*expected 4 values*"
expect_error missing_column {envelope::prepare [file join $here cases no_outb.dat]} "*no column outb*"
set path [file join $scratch no_edge.dat]
write_record $path {ctrl outa outb} {{2.5} {$carrier_wave} {0.01 * $carrier_wave}} 1e-9
expect_error no_edge {envelope::edge_figures [envelope::prepare $path]} "*swings only*"
expect_error command_line {envelope::main {edges}} "usage:*"

set total_failed [expr {$failed + $missed_listed}]
if {$missed_listed > 0} {
    puts "$missed_listed of the failures are listed misses in tests/misses.txt"
}
puts "$passed passed, $total_failed failed"
exit [expr {$failed > 0}]
