# ============================================================================
# envelope.tcl             RF envelope edges, delay, contrast and wake-up
# ============================================================================

namespace eval envelope {
    variable carrier     24.125e9
    variable step        [expr {1.0 / (24.125e9 * 64)}]
    variable band        {0.0 0.4 2.4 2.8}
    variable extension   400e-12
    variable settle      150e-12
    variable plateau     60e-12
    variable cm_after    25e-12
    variable idle        5e-9
    variable train_after 500e-12
    variable train_guard 40e-12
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

# A record must reach the end that its bench planned and hold every edge
# that the bench drives on its control signal. Both are given in 'planned'
# (keys end and edges), and a key left out is not checked. A run that
# stopped early would otherwise lose its last edges without a word.
proc envelope::require {path times edges signal planned} {
    if {[dict exists $planned end]} {
        set end [dict get $planned end]
        set last [lindex $times end]
        if {$last < $end - 0.1e-12} {
            error [format "waveform file %s stops at %.4g ns, short of its planned end at %.4g ns" \
                $path [expr {$last * 1e9}] [expr {$end * 1e9}]]
        }
    }
    if {[dict exists $planned edges] && [llength $edges] != [dict get $planned edges]} {
        error "waveform file $path: its bench drives [dict get $planned edges] $signal edges, the record holds [llength $edges]"
    }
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

# Envelope as the magnitude of the analytic signal, taken by FFT. Only
# positive frequencies between two raised-cosine shoulders are kept, 0 to
# 0.4 and 2.4 to 2.8 times the carrier, which takes out the outputs'
# baseband transients and the third harmonic. The passband is flat over the
# envelope's own band, so an edge is read as it is, with nothing removed
# afterwards. The boxcar detector used before, with its own 27 ps removed
# in root-sum-square, read a fast drop into a slow tail up to 6 percent long
# (measurement notes, section 3.9).
proc envelope::detect {samples step carrier} {
    variable band
    variable extension
    set count [llength $samples]
    set cycle [period_samples $step $carrier]
    if {$count < 2 * $cycle} {
        error "record is shorter than two carrier periods"
    }

    # whole carrier periods repeated at both ends, then faded out
    set margin [expr {$cycle * int(ceil($extension / ($cycle * $step)))}]
    set size 1
    while {$size < $count + 2 * $margin} {
        set size [expr {2 * $size}]
    }
    set pi [expr {acos(-1.0)}]
    set real {}
    for {set k [expr {-$margin}]} {$k < $count + $margin} {incr k} {
        if {$k < 0} {
            set value [lindex $samples [expr {$k % $cycle}]]
            set distance [expr {-$k}]
        } elseif {$k >= $count} {
            set value [lindex $samples [expr {$count - $cycle + ($k - $count) % $cycle}]]
            set distance [expr {$k - $count + 1}]
        } else {
            lappend real [lindex $samples $k]
            continue
        }
        lappend real [expr {$value * 0.5 * (1.0 + cos($pi * $distance / ($margin + 1)))}]
    }
    lappend real {*}[lrepeat [expr {$size - [llength $real]}] 0.0]
    lassign [fft $real [lrepeat $size 0.0] -1] real imag

    # positive frequencies within the band, doubled
    lassign $band low_edge low_flat high_flat high_edge
    set bin [expr {1.0 / ($size * $step * $carrier)}]
    for {set m 0} {$m < $size} {incr m} {
        set frequency [expr {$m <= $size / 2 ? $m * $bin : 0.0}]
        if {$frequency <= $low_edge || $frequency >= $high_edge} {
            set gain 0.0
        } elseif {$frequency < $low_flat} {
            set gain [expr {1.0 - cos($pi * ($frequency - $low_edge) / ($low_flat - $low_edge))}]
        } elseif {$frequency <= $high_flat} {
            set gain 2.0
        } else {
            set gain [expr {1.0 + cos($pi * ($frequency - $high_flat) / ($high_edge - $high_flat))}]
        }
        lset real $m [expr {$gain * [lindex $real $m]}]
        lset imag $m [expr {$gain * [lindex $imag $m]}]
    }
    lassign [fft $real $imag 1] real imag

    set result {}
    for {set k $margin} {$k < $margin + $count} {incr k} {
        lappend result [expr {hypot([lindex $real $k], [lindex $imag $k]) / $size}]
    }
    return $result
}

# Radix-2 FFT of a list of length 2^n, sign -1 forward and 1 inverse
# (unscaled). Returns the real and imaginary parts.
proc envelope::fft {real imag sign} {
    set size [llength $real]
    set bits 0
    while {(1 << $bits) < $size} {
        incr bits
    }
    if {(1 << $bits) != $size} {
        error "FFT length $size is not a power of 2"
    }

    # bit-reversed order
    for {set k 0} {$k < $size} {incr k} {
        set reversed 0
        for {set b 0} {$b < $bits} {incr b} {
            set reversed [expr {($reversed << 1) | (($k >> $b) & 1)}]
        }
        if {$reversed > $k} {
            set swap [lindex $real $k]
            lset real $k [lindex $real $reversed]
            lset real $reversed $swap
            set swap [lindex $imag $k]
            lset imag $k [lindex $imag $reversed]
            lset imag $reversed $swap
        }
    }

    # twiddle factors
    set pi [expr {acos(-1.0)}]
    set cosines {}
    set sines {}
    for {set k 0} {$k < $size / 2} {incr k} {
        set angle [expr {$sign * 2.0 * $pi * $k / $size}]
        lappend cosines [expr {cos($angle)}]
        lappend sines [expr {sin($angle)}]
    }

    # butterflies
    for {set length 2} {$length <= $size} {set length [expr {2 * $length}]} {
        set half [expr {$length / 2}]
        set stride [expr {$size / $length}]
        for {set first 0} {$first < $size} {incr first $length} {
            for {set j 0} {$j < $half} {incr j} {
                set c [lindex $cosines [expr {$j * $stride}]]
                set s [lindex $sines [expr {$j * $stride}]]
                set top [expr {$first + $j}]
                set bottom [expr {$top + $half}]
                set xr [lindex $real $bottom]
                set xi [lindex $imag $bottom]
                set tr [expr {$xr * $c - $xi * $s}]
                set ti [expr {$xr * $s + $xi * $c}]
                set ur [lindex $real $top]
                set ui [lindex $imag $top]
                lset real $top [expr {$ur + $tr}]
                lset imag $top [expr {$ui + $ti}]
                lset real $bottom [expr {$ur - $tr}]
                lset imag $bottom [expr {$ui - $ti}]
            }
        }
    }
    return [list $real $imag]
}

# Samples in one carrier period, which must be a whole number so that the
# record can be continued by repeating its first and last periods.
proc envelope::period_samples {step carrier} {
    set cycle [expr {int(round(1.0 / $carrier / $step))}]
    if {$cycle < 8 || abs($cycle * $step * $carrier - 1.0) > 1e-6} {
        error "grid step [format %.4g $step] s is not a whole fraction of a carrier period"
    }
    return $cycle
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
# outa and outb. The common mode of each port (cma, cmb) is kept as it is,
# where the table has it. Returns a dict.
proc envelope::prepare {path {planned {}}} {
    variable carrier
    variable step
    set table [read_table $path {ctrl outa outb}]
    set times [dict get $table time]
    set start [lindex $times 0]
    set edges [control_edges $times [dict get $table ctrl]]
    require $path $times $edges CTRL $planned
    set result [dict create start $start step $step edges $edges]
    foreach port {outa outb} {
        set grid [resample $times [dict get $table $port] $step]
        dict set result $port [detect $grid $step $carrier]
        dict set result stop [expr {$start + ([llength $grid] - 1) * $step}]
    }
    foreach column {cma cmb} {
        if {[dict exists $table $column]} {
            dict set result $column [resample $times [dict get $table $column] $step]
        }
    }
    return $result
}

# Where the selected port of each control edge crosses the middle of its
# whole range, with that port. CTRL falling selects port A, rising port B.
proc envelope::transitions {waves} {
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
    set result {}
    foreach edge $edges {
        lassign $edge time direction
        set port [expr {$direction < 0 ? "outa" : "outb"}]
        set found [crossing [dict get $waves $port] $start $step [dict get $middle $port] 1 $time $stop]
        if {$found eq ""} {
            error "port $port is not selected after the edge at [format %.4g $time] s"
        }
        lappend result [list $found $port]
    }
    return $result
}

# Rise, fall and delay for every control edge, and the common-mode step of
# each port where the record has it. Both levels of an edge are read at
# the same offsets from its output transition for every edge: the old one
# over the plateau window that ends the settle time before it, the new one
# over the window that starts the settle time after it. The envelope still
# creeps for a few hundred picoseconds after an edge, so levels read at
# moving points would give every edge a different 90 percent level.
proc envelope::edge_figures {waves} {
    variable carrier
    variable settle
    variable plateau
    variable cm_after
    set start [dict get $waves start]
    set stop  [dict get $waves stop]
    set step  [dict get $waves step]
    set edges [dict get $waves edges]
    set transitions [transitions $waves]
    set period [expr {1.0 / $carrier}]

    set figures {}
    for {set k 0} {$k < [llength $edges]} {incr k} {
        set time [lindex $edges $k 0]
        lassign [lindex $transitions $k] centre rising
        set falling [expr {$rising eq "outa" ? "outb" : "outa"}]
        set early [expr {$centre - $settle - $plateau}]
        set late  [expr {$centre + $settle + $plateau}]
        if {$early < $start || $late > $stop - $period} {
            error "the output transition at [format %.4g $centre] s is too close to the end of the record"
        }
        if {$k + 1 < [llength $edges] && [lindex $transitions [expr {$k + 1}] 0] - $settle < $late} {
            error "the output transitions at [format %.4g $centre] s and the next are too close to read settled levels"
        }
        if {$k > 0 && [lindex $transitions [expr {$k - 1}] 0] + $settle > $early} {
            error "the output transitions at [format %.4g $centre] s and the one before are too close to read settled levels"
        }

        # edge times between fixed windows
        set entry [dict create time $time selected $rising]
        foreach port [list $rising $falling] sign {1 -1} {
            set record [dict get $waves $port]
            set initial [mean_between $record $start $step $early [expr {$centre - $settle}]]
            set final   [mean_between $record $start $step [expr {$centre + $settle}] $late]
            if {$sign * ($final - $initial) <= 0} {
                error "port $port does not [expr {$sign > 0 ? "rise" : "fall"}] after the edge at [format %.4g $time] s"
            }
            set span [expr {$final - $initial}]
            set points {}
            foreach share {0.1 0.5 0.9} {
                set found [crossing $record $start $step [expr {$initial + $share * $span}] $sign \
                    [expr {$centre - $settle}] [expr {$centre + $settle}]]
                if {$found eq ""} {
                    error "port $port has no complete edge within [format %.3g [expr {$settle * 1e12}]] ps of [format %.4g $centre] s"
                }
                lappend points $found
            }
            lassign $points t10 t50 t90
            if {$sign > 0} {
                dict set entry rise [expr {$t90 - $t10}]
                dict set entry delay [expr {$t50 - $time}]
                dict set entry arrival $t50
                dict set entry onset $t10
            } else {
                dict set entry fall [expr {$t90 - $t10}]
                dict set entry release [expr {$t50 - $time}]
            }
        }

        # common-mode step, one carrier period either side
        foreach column {cma cmb} {
            if {[dict exists $waves $column]} {
                set record [dict get $waves $column]
                set reference [expr {$centre - $settle - 0.5 * $plateau}]
                set moved [expr {$centre + $cm_after}]
                set before [mean_between $record $start $step [expr {$reference - 0.5 * $period}] [expr {$reference + 0.5 * $period}]]
                set after  [mean_between $record $start $step [expr {$moved - 0.5 * $period}] [expr {$moved + 0.5 * $period}]]
                dict set entry $column [expr {$after - $before}]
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
proc envelope::dip {path settle {planned {}}} {
    variable carrier
    variable step
    set table [read_table $path {eco out}]
    set times [dict get $table time]
    set start [lindex $times 0]
    set stop [lindex $times end]
    set record [detect [resample $times [dict get $table out] $step] $step $carrier]
    set edges [control_edges $times [dict get $table eco]]
    require $path $times $edges ECO $planned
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
# Isolated wavelets
# ----------------------------------------------------------------------------

# Width of each isolated wavelet at 50 percent of its envelope, between the
# idle level before its CTRL pulse and the envelope's peak. A pulse is two
# CTRL edges less than 2 ns apart after at least the idle time without an
# edge. A high pulse from idle-low selects port B, a low pulse port A.
# Returns a list of {port width control_width}, one for each port.
proc envelope::wavelet_widths {waves} {
    return [one_wavelet_a_port [scan_wavelets $waves]]
}

proc envelope::one_wavelet_a_port {result} {
    if {[llength [lsearch -all -index 0 $result outa]] != 1 || [llength [lsearch -all -index 0 $result outb]] != 1} {
        error "expected one isolated wavelet on each port, found [llength $result] in all"
    }
    return $result
}

proc envelope::scan_wavelets {waves} {
    variable settle
    variable plateau
    variable idle
    set start [dict get $waves start]
    set stop  [dict get $waves stop]
    set step  [dict get $waves step]
    set edges [dict get $waves edges]
    set result {}
    set previous $start
    for {set k 0} {$k + 1 < [llength $edges]} {incr k} {
        lassign [lindex $edges $k] first direction
        set second [lindex $edges [expr {$k + 1}] 0]
        if {$first - $previous < 0.999 * $idle || $second - $first > 2e-9} {
            set previous $first
            continue
        }
        set port [expr {$direction > 0 ? "outb" : "outa"}]
        set record [dict get $waves $port]
        set quiet [mean_between $record $start $step [expr {$first - $settle - $plateau}] [expr {$first - $settle}]]
        set last [expr {min($stop, $second + 2e-9)}]
        set first_index [expr {int(ceil(($first - $start) / $step))}]
        set last_index  [expr {int(floor(($last - $start) / $step))}]
        set peak [tcl::mathfunc::max {*}[lrange $record $first_index $last_index]]
        if {$peak <= 2.0 * $quiet} {
            error "port $port shows no wavelet after the pulse at [format %.4g $first] s"
        }
        set level [expr {0.5 * ($quiet + $peak)}]
        set rise [crossing $record $start $step $level 1 $first $last]
        set fall ""
        if {$rise ne ""} {
            set fall [crossing $record $start $step $level -1 $rise $last]
        }
        if {$fall eq "" || $fall > $stop - $settle} {
            error "the wavelet of port $port after [format %.4g $first] s is not complete in the record"
        }
        lappend result [list $port [expr {$fall - $rise}] [expr {$second - $first}]]
        set previous $second
        incr k
    }
    return $result
}

# ----------------------------------------------------------------------------
# Steering levels
# ----------------------------------------------------------------------------

# Skew between the SEL_A and SEL_B crossings for every CTRL edge, from a
# table with columns ctrl, sel_a and sel_b. Each level crosses the mean of
# its own settled values, which are read at fixed offsets from the point
# where the two levels cross each other.
proc envelope::steering_skew {path {planned {}}} {
    variable step
    set table [read_table $path {ctrl sel_a sel_b}]
    set times [dict get $table time]
    set start [lindex $times 0]
    set sel_a [resample $times [dict get $table sel_a] $step]
    set sel_b [resample $times [dict get $table sel_b] $step]
    set stop [expr {$start + ([llength $sel_a] - 1) * $step}]
    set difference {}
    foreach a $sel_a b $sel_b {
        lappend difference [expr {$a - $b}]
    }
    set edges [control_edges $times [dict get $table ctrl]]
    require $path $times $edges CTRL $planned
    if {[llength $edges] == 0} {
        error "the control signal has no edge"
    }

    set near 100e-12
    set far  160e-12
    set result {}
    foreach edge $edges {
        lassign $edge time direction
        set centre [crossing $difference $start $step 0.0 [expr {-$direction}] $time $stop]
        if {$centre eq "" || $centre - $far < $start || $centre + $far > $stop} {
            error "SEL_A and SEL_B do not cross within the record after the edge at [format %.4g $time] s"
        }
        set times_crossed {}
        foreach record [list $sel_a $sel_b] sign [list [expr {-$direction}] $direction] name {SEL_A SEL_B} {
            set before [mean_between $record $start $step [expr {$centre - $far}] [expr {$centre - $near}]]
            set after  [mean_between $record $start $step [expr {$centre + $near}] [expr {$centre + $far}]]
            if {$sign * ($after - $before) <= 0} {
                error "$name moves the wrong way after the edge at [format %.4g $time] s"
            }
            set found [crossing $record $start $step [expr {0.5 * ($before + $after)}] $sign \
                [expr {$centre - $near}] [expr {$centre + $near}]]
            if {$found eq ""} {
                error "$name does not cross its middle within [format %.3g [expr {$near * 1e12}]] ps of [format %.4g $centre] s"
            }
            lappend times_crossed $found
        }
        lappend result [expr {abs([lindex $times_crossed 0] - [lindex $times_crossed 1])}]
    }
    return $result
}

# ----------------------------------------------------------------------------
# Wake-up
# ----------------------------------------------------------------------------

# Time from PD falling until the envelope of out stays within 'band' dB of
# the reference amplitude, or Inf where it has not settled by the end.
proc envelope::wake {reference_path wake_path band {reference_planned {}} {wake_planned {}}} {
    variable carrier
    variable step
    set reference [read_table $reference_path {out}]
    set times [dict get $reference time]
    require $reference_path $times {} PD $reference_planned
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
    require $wake_path $times $edges PD $wake_planned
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
# Isolation during a train
# ----------------------------------------------------------------------------

# Amplitude of the carrier in a record over the one carrier period that ends
# at 'time': twice the magnitude of the mean of v exp(-j w t). A whole
# period takes out baseband and every harmonic exactly, and reads nothing
# after 'time'.
proc envelope::carrier_amplitude {record start step carrier time} {
    set cycle [period_samples $step $carrier]
    set last [expr {int(floor(($time - $start) / $step + 1e-9))}]
    set first [expr {$last - $cycle + 1}]
    if {$first < 0 || $last >= [llength $record]} {
        error "the carrier period before [format %.4g $time] s is outside the record"
    }
    set omega [expr {2.0 * acos(-1.0) * $carrier}]
    set in_phase 0.0
    set quadrature 0.0
    for {set k $first} {$k <= $last} {incr k} {
        set value [lindex $record $k]
        set angle [expr {$omega * $k * $step}]
        set in_phase   [expr {$in_phase + $value * cos($angle)}]
        set quadrature [expr {$quadrature + $value * sin($angle)}]
    }
    return [expr {2.0 * hypot($in_phase, $quadrature) / $cycle}]
}

# Contrast between the newly selected port and the old one, in dB, read
# 'after' each CTRL edge over the carrier period that ends there. In a
# train the next CTRL edge follows about 3 ps later, but the old port
# rises again only after the driver's delay. The reading must end at least
# 'guard' ahead of the next rise's 10 percent point, so that the next
# transition never enters it. Returns a list of dicts (time, isolation,
# new and old amplitude).
proc envelope::train_isolation {path waves after guard} {
    variable carrier
    set table [read_table $path {outa outb}]
    set times [dict get $table time]
    set start [lindex $times 0]
    set step [dict get $waves step]
    set records [dict create]
    foreach port {outa outb} {
        dict set records $port [resample $times [dict get $table $port] $step]
    }

    set figures [edge_figures $waves]
    set result {}
    for {set k 0} {$k < [llength $figures]} {incr k} {
        set entry [lindex $figures $k]
        set time [expr {[dict get $entry time] + $after}]
        set new [dict get $entry selected]
        set old [expr {$new eq "outa" ? "outb" : "outa"}]
        if {$k + 1 < [llength $figures]} {
            set next [dict get [lindex $figures [expr {$k + 1}]] onset]
            if {$time > $next - $guard} {
                error [format "the reading at %.4g ns is within %.3g ps of the next transition, which starts at %.4g ns" \
                    [expr {$time * 1e9}] [expr {$guard * 1e12}] [expr {$next * 1e9}]]
            }
        }
        set on  [carrier_amplitude [dict get $records $new] $start $step $carrier $time]
        set off [carrier_amplitude [dict get $records $old] $start $step $carrier $time]
        if {$off <= 0 || $on <= 0} {
            error "a port carries no carrier at [format %.4g $time] s"
        }
        lappend result [dict create time $time isolation [expr {20.0 * log10($on / $off)}] new $on old $off]
    }
    return $result
}

# Lowest of a list of values
proc envelope::worst {values} {
    if {[llength $values] == 0} {
        error "no value to pick the worst from"
    }
    return [tcl::mathfunc::min {*}$values]
}

# ----------------------------------------------------------------------------
# Command line
# ----------------------------------------------------------------------------

# Files with what their bench planned: -edges N and -end SECONDS apply to
# every file after them. Returns a list of {path planned}.
proc envelope::records {arguments} {
    set planned [dict create]
    set result {}
    for {set k 0} {$k < [llength $arguments]} {incr k} {
        set word [lindex $arguments $k]
        switch -- $word {
            -edges {
                set value [lindex $arguments [incr k]]
                if {![string is integer -strict $value] || $value < 1} {
                    error "-edges takes a count of control edges, not '$value'"
                }
                dict set planned edges $value
            }
            -end {
                set value [lindex $arguments [incr k]]
                if {![string is double -strict $value] || $value <= 0} {
                    error "-end takes the planned end of the record in seconds, not '$value'"
                }
                dict set planned end $value
            }
            default {
                lappend result [list $word $planned]
            }
        }
    }
    return $result
}

# The records of a command, 'count' of them (0 for any number), each with
# the keys in 'needed'
proc envelope::planned_records {arguments count needed usage} {
    set result [records $arguments]
    if {[llength $result] == 0 || ($count > 0 && [llength $result] != $count)} {
        error $usage
    }
    foreach record $result {
        foreach key $needed {
            if {![dict exists [lindex $record 1] $key]} {
                error "[lindex $record 0] needs -$key: $usage"
            }
        }
    }
    return $result
}

proc envelope::main {arguments} {
    variable train_after
    variable train_guard
    set plan "-edges N -end SECONDS"
    set usage "usage: envelope.tcl edges $plan FILE | steering $plan FILE | train $plan FILE | width $plan FILE... MODE | contrast $plan FILE | dip $plan FILE | wake -end SECONDS REFERENCE $plan WAKE"
    set command [lindex $arguments 0]
    switch -- $command {
        edges {
            lassign [lindex [planned_records [lrange $arguments 1 end] 1 {edges end} $usage] 0] path planned
            foreach entry [edge_figures [prepare $path $planned]] {
                puts [format "rise_ps = %.3f" [expr {[dict get $entry rise] * 1e12}]]
                puts [format "fall_ps = %.3f" [expr {[dict get $entry fall] * 1e12}]]
                puts [format "delay_ps = %.3f" [expr {[dict get $entry delay] * 1e12}]]
                foreach column {cma cmb} {
                    if {[dict exists $entry $column]} {
                        puts [format "cm_step_mv = %.3f" [expr {abs([dict get $entry $column]) * 1e3}]]
                    }
                }
            }
        }
        steering {
            lassign [lindex [planned_records [lrange $arguments 1 end] 1 {edges end} $usage] 0] path planned
            foreach value [steering_skew $path $planned] {
                puts [format "skew_ps = %.3f" [expr {$value * 1e12}]]
            }
        }
        train {
            lassign [lindex [planned_records [lrange $arguments 1 end] 1 {edges end} $usage] 0] path planned
            set values {}
            foreach entry [train_isolation $path [prepare $path $planned] $train_after $train_guard] {
                puts [format "train_isolation_edge_db = %.3f" [dict get $entry isolation]]
                lappend values [dict get $entry isolation]
            }
            puts [format "train_isolation_db = %.3f" [worst $values]]
        }
        width {
            set mode [lindex $arguments end]
            if {[llength $arguments] < 3 || ![regexp {^[a-z]+$} $mode]} {
                error $usage
            }
            set found {}
            foreach record [planned_records [lrange $arguments 1 end-1] 0 {edges end} $usage] {
                lassign $record path planned
                lappend found {*}[scan_wavelets [prepare $path $planned]]
            }
            set widths [dict create]
            foreach wavelet [one_wavelet_a_port $found] {
                lassign $wavelet port width control
                set letter [string index $port end]
                dict set widths $letter $width
                puts [format "width_%s_%s_ps = %.3f" $mode $letter [expr {$width * 1e12}]]
                puts [format "offset_%s_ps = %.3f" $mode [expr {($width - $control) * 1e12}]]
            }
            puts [format "width_difference_ps = %.3f" [expr {abs([dict get $widths a] - [dict get $widths b]) * 1e12}]]
        }
        contrast {
            lassign [lindex [planned_records [lrange $arguments 1 end] 1 {edges end} $usage] 0] path planned
            foreach value [contrast [prepare $path $planned]] {
                puts [format "contrast_db = %.3f" $value]
            }
        }
        dip {
            lassign [lindex [planned_records [lrange $arguments 1 end] 1 {edges end} $usage] 0] path planned
            foreach value [dip $path 200e-12 $planned] {
                puts [format "eco_dip_db = %.3f" $value]
            }
        }
        wake {
            lassign [planned_records [lrange $arguments 1 end] 2 {end} $usage] reference record
            if {![dict exists [lindex $record 1] edges]} {
                error "[lindex $record 0] needs -edges: $usage"
            }
            lassign [wake [lindex $reference 0] [lindex $record 0] 1.0 [lindex $reference 1] [lindex $record 1]] time amplitude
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
