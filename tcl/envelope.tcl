# ============================================================================
# envelope.tcl             RF envelope edges, delay, contrast and wake-up
# ============================================================================

namespace eval envelope {
    variable carrier 24.125e9
    variable step    0.1e-12
    variable plateau 60e-12
    variable guard   150e-12
}

# ----------------------------------------------------------------------------
# Waveform files
# ----------------------------------------------------------------------------

# Read a table written by ngspice wrdata with wr_singlescale and wr_vecnames.
# Returns a dict of column name to list of values.
proc envelope::read_table {path columns} {
    if {![file readable $path]} {
        error "waveform file $path is missing or unreadable"
    }
    set handle [open $path r]
    set lines [split [string trim [read $handle]] "\n"]
    close $handle

    set header [string tolower [lindex $lines 0]]
    set width [llength $header]
    foreach name [list time {*}$columns] {
        if {[lsearch -exact $header $name] < 0} {
            error "waveform file $path has no column $name (header: $header)"
        }
    }

    set table [dict create]
    foreach name $header {
        dict set table $name {}
    }
    set number 1
    set last -Inf
    foreach line [lrange $lines 1 end] {
        incr number
        if {[llength $line] != $width} {
            error "waveform file $path, line $number: expected $width values, read '$line'"
        }
        foreach name $header value $line {
            if {![string is double -strict $value] || [string match -nocase *nan* $value]} {
                error "waveform file $path, line $number: '$value' is not a number"
            }
            dict lappend table $name $value
        }
        set time [lindex $line [lsearch -exact $header time]]
        if {$time < $last} {
            error "waveform file $path, line $number: time runs backwards"
        }
        set last $time
    }
    if {[llength [dict get $table time]] < 16} {
        error "waveform file $path holds too few samples"
    }
    return $table
}

# ----------------------------------------------------------------------------
# Uniform grid and envelope
# ----------------------------------------------------------------------------

# Linear interpolation of (times, values) onto start + k step.
proc envelope::resample {times values step} {
    set start [lindex $times 0]
    set stop  [lindex $times end]
    set count [expr {int(floor(($stop - $start) / $step)) + 1}]
    set grid {}
    set j 0
    set last [expr {[llength $times] - 1}]
    for {set k 0} {$k < $count} {incr k} {
        set t [expr {$start + $k * $step}]
        while {$j < $last - 1 && [lindex $times [expr {$j + 1}]] < $t} {
            incr j
        }
        set t0 [lindex $times $j]
        set t1 [lindex $times [expr {$j + 1}]]
        set v0 [lindex $values $j]
        set v1 [lindex $values [expr {$j + 1}]]
        if {$t1 > $t0} {
            lappend grid [expr {$v0 + ($v1 - $v0) * ($t - $t0) / ($t1 - $t0)}]
        } else {
            lappend grid $v1
        }
    }
    return $grid
}

# Envelope by quadrature detection at the carrier, averaged over a sliding
# half carrier period: twice the magnitude of the mean of v exp(-j w t).
# The plain half-period RMS (times sqrt 2) of the plan ripples at twice the
# carrier with the envelope's slope, and read a 60 ps first-order edge up to
# 9 percent long depending on the carrier's phase; the quadrature detector
# has no such ripple. The window is centred on each sample, and samples
# within half a window of either end take the nearest full window.
proc envelope::detect {samples step carrier} {
    set width [expr {max(2, int(round(0.5 / $carrier / $step)))}]
    set count [llength $samples]
    if {$count <= $width} {
        error "record is shorter than half a carrier period"
    }
    set omega [expr {2.0 * acos(-1.0) * $carrier}]
    set sums_i [list 0.0]
    set sums_q [list 0.0]
    set total_i 0.0
    set total_q 0.0
    set k 0
    foreach value $samples {
        set angle [expr {$omega * $k * $step}]
        set total_i [expr {$total_i + $value * cos($angle)}]
        set total_q [expr {$total_q + $value * sin($angle)}]
        lappend sums_i $total_i
        lappend sums_q $total_q
        incr k
    }
    set half [expr {$width / 2}]
    set result {}
    for {set k 0} {$k < $count} {incr k} {
        set low [expr {min(max(0, $k - $half), $count - $width)}]
        set high [expr {$low + $width}]
        set in_phase   [expr {([lindex $sums_i $high] - [lindex $sums_i $low]) / $width}]
        set quadrature [expr {([lindex $sums_q $high] - [lindex $sums_q $low]) / $width}]
        lappend result [expr {2.0 * hypot($in_phase, $quadrature)}]
    }
    return $result
}

# The detector's own 10-90 time for a step of amplitude, 0.8 of its window.
# Edges are read with it taken out in root-sum-square, as an oscilloscope's
# rise time is.
proc envelope::own_rise {step carrier} {
    return [expr {0.8 * max(2, int(round(0.5 / $carrier / $step))) * $step}]
}

proc envelope::deembed {reading step carrier} {
    set own [own_rise $step $carrier]
    if {$reading <= $own} {
        error "an edge of [format %.3g [expr {$reading * 1e12}]] ps is within the detector's own [format %.3g [expr {$own * 1e12}]] ps"
    }
    return [expr {sqrt($reading * $reading - $own * $own)}]
}

# Mean of a sampled record between two times.
proc envelope::mean_between {record start step from to} {
    set first [expr {max(0, int(ceil(($from - $start) / $step)))}]
    set last  [expr {min([llength $record] - 1, int(floor(($to - $start) / $step)))}]
    if {$last < $first} {
        error "empty window from $from to $to"
    }
    set total 0.0
    for {set k $first} {$k <= $last} {incr k} {
        set total [expr {$total + [lindex $record $k]}]
    }
    return [expr {$total / ($last - $first + 1)}]
}

# First time after 'from' at which the record crosses level in the given
# direction (1 up, -1 down), interpolated between samples, or "" if none
# before 'to'.
proc envelope::crossing {record start step level direction from to} {
    set first [expr {max(1, int(ceil(($from - $start) / $step)))}]
    set last  [expr {min([llength $record] - 1, int(floor(($to - $start) / $step)))}]
    for {set k $first} {$k <= $last} {incr k} {
        set before [expr {$direction * ([lindex $record [expr {$k - 1}]] - $level)}]
        set after  [expr {$direction * ([lindex $record $k] - $level)}]
        if {$before < 0 && $after >= 0} {
            set share [expr {-$before / ($after - $before)}]
            return [expr {$start + ($k - 1 + $share) * $step}]
        }
    }
    return ""
}

# ----------------------------------------------------------------------------
# Control edges
# ----------------------------------------------------------------------------

# Times and directions of every crossing of a control signal through the
# middle of its range, as a list of {time direction}.
proc envelope::control_edges {times values} {
    set low  [tcl::mathfunc::min {*}$values]
    set high [tcl::mathfunc::max {*}$values]
    if {$high - $low < 0.5} {
        error "control signal swings only [format %.3g [expr {$high - $low}]] V"
    }
    set middle [expr {0.5 * ($low + $high)}]
    set edges {}
    set previous [expr {[lindex $values 0] > $middle}]
    for {set k 1} {$k < [llength $values]} {incr k} {
        set state [expr {[lindex $values $k] > $middle}]
        if {$state != $previous} {
            set t0 [lindex $times [expr {$k - 1}]]
            set t1 [lindex $times $k]
            set v0 [lindex $values [expr {$k - 1}]]
            set v1 [lindex $values $k]
            set t [expr {$t0 + ($t1 - $t0) * ($middle - $v0) / ($v1 - $v0)}]
            lappend edges [list $t [expr {$state ? 1 : -1}]]
            set previous $state
        }
    }
    return $edges
}

# ----------------------------------------------------------------------------
# Edge figures
# ----------------------------------------------------------------------------

# Envelopes of both outputs on one grid, from a table with columns ctrl,
# outa and outb. Returns a dict.
proc envelope::prepare {path} {
    variable carrier
    variable step
    set table [read_table $path {ctrl outa outb}]
    set times [dict get $table time]
    set start [lindex $times 0]
    set result [dict create start $start step $step stop [lindex $times end] \
        edges [control_edges $times [dict get $table ctrl]]]
    foreach port {outa outb} {
        set grid [resample $times [dict get $table $port] $step]
        dict set result $port [detect $grid $step $carrier]
    }
    return $result
}

# Rise, fall and delay for every control edge. CTRL falling selects port A,
# rising selects port B. The driver delays the output by a large share of a
# 500 ps wavelet, so the levels are read around the output's own
# transitions: each transition is first placed where the selected port
# crosses the middle of its whole range, and the levels are the means over
# the plateau window that ends the guard time before this transition and
# before the next one.
proc envelope::edge_figures {waves} {
    variable carrier
    variable plateau
    variable guard
    set start [dict get $waves start]
    set stop  [dict get $waves stop]
    set step  [dict get $waves step]
    set edges [dict get $waves edges]
    if {[llength $edges] == 0} {
        error "the control signal has no edge"
    }

    set middle [dict create]
    foreach port {outa outb} {
        set record [dict get $waves $port]
        dict set middle $port [expr {0.5 * ([tcl::mathfunc::min {*}$record] + [tcl::mathfunc::max {*}$record])}]
    }
    set transitions {}
    set selected {}
    foreach edge $edges {
        lassign $edge time direction
        set port [expr {$direction < 0 ? "outa" : "outb"}]
        set found [crossing [dict get $waves $port] $start $step [dict get $middle $port] 1 $time $stop]
        if {$found eq ""} {
            error "port $port is not selected after the edge at [format %.4g $time] s"
        }
        lappend transitions $found
        lappend selected $port
    }

    set figures {}
    for {set k 0} {$k < [llength $edges]} {incr k} {
        set time [lindex $edges $k 0]
        set before [expr {[lindex $transitions $k] - $guard}]
        if {$k + 1 < [llength $edges]} {
            set after [expr {[lindex $transitions [expr {$k + 1}]] - $guard}]
        } else {
            set after $stop
        }
        if {$before - $plateau < $start || $after - $plateau < [lindex $transitions $k] + $guard} {
            error "the output transition after the edge at [format %.4g $time] s has no settled plateau on either side"
        }
        set rising  [lindex $selected $k]
        set falling [expr {$rising eq "outa" ? "outb" : "outa"}]
        set entry [dict create time $time selected $rising]
        foreach port [list $rising $falling] sign {1 -1} {
            set record [dict get $waves $port]
            set initial [mean_between $record $start $step [expr {$before - $plateau}] $before]
            set final   [mean_between $record $start $step [expr {$after - $plateau}] $after]
            if {$sign * ($final - $initial) <= 0} {
                error "port $port does not [expr {$sign > 0 ? "rise" : "fall"}] after the edge at [format %.4g $time] s"
            }
            set span [expr {$final - $initial}]
            set t10 [crossing $record $start $step [expr {$initial + 0.1 * $span}] $sign $before $after]
            set t50 [crossing $record $start $step [expr {$initial + 0.5 * $span}] $sign $before $after]
            set t90 [crossing $record $start $step [expr {$initial + 0.9 * $span}] $sign $before $after]
            if {$t10 eq "" || $t50 eq "" || $t90 eq ""} {
                error "port $port has no complete edge after [format %.4g $time] s"
            }
            if {$sign > 0} {
                dict set entry rise [deembed [expr {$t90 - $t10}] $step $carrier]
                dict set entry delay [expr {$t50 - $time}]
                dict set entry arrival $t50
            } else {
                dict set entry fall [deembed [expr {$t90 - $t10}] $step $carrier]
            }
        }
        lappend figures $entry
    }
    return $figures
}

# Selected against deselected envelope at the centre of each output
# wavelet, in dB. An output wavelet runs from the new envelope's 50 percent
# point after one control edge to that after the next, so the driver's
# delay does not move the reading onto an edge.
proc envelope::contrast {waves} {
    set start [dict get $waves start]
    set step  [dict get $waves step]
    set figures [edge_figures $waves]
    if {[llength $figures] < 2} {
        error "contrast needs at least two control edges"
    }
    set result {}
    for {set k 0} {$k + 1 < [llength $figures]} {incr k} {
        set entry [lindex $figures $k]
        set centre [expr {0.5 * ([dict get $entry arrival] + [dict get [lindex $figures [expr {$k + 1}]] arrival])}]
        set index [expr {int(round(($centre - $start) / $step))}]
        set selected [dict get $entry selected]
        set other [expr {$selected eq "outa" ? "outb" : "outa"}]
        set on  [lindex [dict get $waves $selected] $index]
        set off [lindex [dict get $waves $other] $index]
        if {$off <= 0} {
            error "deselected envelope is zero at [format %.4g $centre] s"
        }
        lappend result [expr {20.0 * log10($on / $off)}]
    }
    return $result
}

# Largest dip of the envelope of out below the lower of its settled levels
# either side of each ECO edge, in dB (0 where it never dips).
proc envelope::dip {path settle} {
    variable carrier
    variable step
    set table [read_table $path {eco out}]
    set times [dict get $table time]
    set start [lindex $times 0]
    set stop [lindex $times end]
    set record [detect [resample $times [dict get $table out] $step] $step $carrier]
    set edges [control_edges $times [dict get $table eco]]
    if {[llength $edges] == 0} {
        error "the ECO signal has no edge"
    }
    set result {}
    for {set k 0} {$k < [llength $edges]} {incr k} {
        set time [lindex $edges $k 0]
        set next [expr {$k + 1 < [llength $edges] ? [lindex $edges [expr {$k + 1}] 0] : $stop}]
        if {$time - $settle < $start || $next - $time < 2 * $settle} {
            error "ECO edge at [format %.4g $time] s leaves less than the settle window on either side"
        }
        set before [mean_between $record $start $step [expr {$time - $settle}] $time]
        set after  [mean_between $record $start $step [expr {$next - $settle}] $next]
        set lowest [expr {min($before, $after)}]
        set first [expr {int(ceil(($time - $start) / $step))}]
        set last  [expr {int(floor(($next - $settle - $start) / $step))}]
        set least $lowest
        for {set index $first} {$index <= $last} {incr index} {
            set least [expr {min($least, [lindex $record $index])}]
        }
        if {$lowest <= 0 || $least <= 0} {
            error "the output is dark around the ECO edge at [format %.4g $time] s"
        }
        lappend result [expr {20.0 * log10($least / $lowest)}]
    }
    return $result
}

# ----------------------------------------------------------------------------
# Wake-up
# ----------------------------------------------------------------------------

# Time from PD falling until the envelope of out stays within 'band' dB of
# the reference amplitude, or Inf where it has not settled by the end.
proc envelope::wake {reference_path wake_path band} {
    variable carrier
    variable step
    set reference [read_table $reference_path {out}]
    set times [dict get $reference time]
    set start [lindex $times 0]
    set record [detect [resample $times [dict get $reference out] $step] $step $carrier]
    set stop [lindex $times end]
    set amplitude [mean_between $record $start $step [expr {0.5 * ($start + $stop)}] $stop]
    if {$amplitude <= 0} {
        error "reference run has no output"
    }

    set table [read_table $wake_path {pd out}]
    set times [dict get $table time]
    set start [lindex $times 0]
    set edges [control_edges $times [dict get $table pd]]
    set falling [lsearch -index 1 -all -inline $edges -1]
    if {[llength $falling] != 1} {
        error "wake-up run needs exactly one PD falling edge, found [llength $falling]"
    }
    set released [lindex $falling 0 0]
    set record [detect [resample $times [dict get $table out] $step] $step $carrier]
    set settled ""
    for {set k [expr {[llength $record] - 1}]} {$k >= 0} {incr k -1} {
        set time [expr {$start + $k * $step}]
        if {$time < $released} {
            break
        }
        set level [lindex $record $k]
        if {$level <= 0 || abs(20.0 * log10($level / $amplitude)) > $band} {
            set settled $time
            break
        }
    }
    set last [expr {$start + ([llength $record] - 1) * $step}]
    if {$settled eq "" || $settled >= $last - 0.5 / $carrier} {
        return [list Inf $amplitude]
    }
    return [list [expr {max(0.0, $settled - $released)}] $amplitude]
}

# ----------------------------------------------------------------------------
# Command line
# ----------------------------------------------------------------------------

proc envelope::main {arguments} {
    set usage "usage: envelope.tcl edges FILE | contrast FILE | dip FILE | wake REFERENCE WAKE"
    switch -- [lindex $arguments 0] {
        edges {
            if {[llength $arguments] != 2} {
                error $usage
            }
            foreach entry [edge_figures [prepare [lindex $arguments 1]]] {
                puts [format "rise_ps = %.3f" [expr {[dict get $entry rise] * 1e12}]]
                puts [format "fall_ps = %.3f" [expr {[dict get $entry fall] * 1e12}]]
                puts [format "delay_ps = %.3f" [expr {[dict get $entry delay] * 1e12}]]
            }
        }
        contrast {
            if {[llength $arguments] != 2} {
                error $usage
            }
            foreach value [contrast [prepare [lindex $arguments 1]]] {
                puts [format "contrast_db = %.3f" $value]
            }
        }
        dip {
            if {[llength $arguments] != 2} {
                error $usage
            }
            foreach value [dip [lindex $arguments 1] 200e-12] {
                puts [format "eco_dip_db = %.3f" $value]
            }
        }
        wake {
            if {[llength $arguments] != 3} {
                error $usage
            }
            lassign [wake [lindex $arguments 1] [lindex $arguments 2] 1.0] time amplitude
            puts [format "wake_amplitude_mv = %.4f" [expr {$amplitude * 1e3}]]
            if {$time eq "Inf"} {
                puts "wake_ns = inf"
            } else {
                puts [format "wake_ns = %.4f" [expr {$time * 1e9}]]
            }
        }
        default {
            error $usage
        }
    }
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {envelope::main $argv} message]} {
        puts stderr "envelope: $message"
        exit 1
    }
}
