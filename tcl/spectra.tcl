# ============================================================================
# spectra.tcl              Pulse-train spectra of the Verilog-A model
# ============================================================================

source [file join [file dirname [file normalize [info script]]] rst.tcl]

namespace eval spectra {
    variable carrier  24.125e9

    # lines are sought within this distance of the carrier, and must stand
    # within 20 dB of the strongest one there
    variable search   500e6
    variable line_db  20.0

    # a null must lie this far below the main lobe, so that a ripple on
    # the lobe is never taken for one
    variable null_db  10.0

    # peak-hold groups of the plot table
    variable plot_bins 4
}

# ----------------------------------------------------------------------------
# Spectrum tables
# ----------------------------------------------------------------------------

# Spectrum table from ngspice's fft
proc spectra::read_table {path} {
    if {![file readable $path]} {
        error "no spectrum in $path"
    }
    set handle [open $path r]
    set lines [split [string trim [read $handle]] "\n"]
    close $handle

    if {[lrange [lindex $lines 0] 0 end] ne {frequency selected idle}} {
        error "$path is not a spectrum table (header '[lindex $lines 0]')"
    }
    set frequencies {}
    set selected {}
    set idle {}
    foreach line [lrange $lines 1 end] {
        if {[llength $line] != 3} {
            error "unreadable line in $path: $line"
        }
        foreach value $line {
            if {![string is double -strict $value]} {
                error "unreadable line in $path: $line"
            }
        }
        lassign $line frequency selected_value idle_value
        if {$selected_value < 0 || $idle_value < 0} {
            error "negative magnitude in $path: $line"
        }
        lappend frequencies $frequency
        lappend selected $selected_value
        lappend idle $idle_value
    }
    if {[llength $frequencies] < 16} {
        error "$path holds [llength $frequencies] bins"
    }

    # uniform grid
    set start [lindex $frequencies 0]
    set step [expr {([lindex $frequencies end] - $start) / ([llength $frequencies] - 1)}]
    if {$step <= 0} {
        error "the frequencies in $path do not increase"
    }
    set index 0
    foreach frequency $frequencies {
        if {abs($frequency - ($start + $index * $step)) > 0.01 * $step} {
            error "the grid of $path is not uniform at [format %.6g $frequency] Hz"
        }
        incr index
    }
    return [dict create start $start step $step selected $selected idle $idle]
}

proc spectra::bin {table frequency} {
    return [expr {int(round(($frequency - [dict get $table start]) / [dict get $table step]))}]
}

proc spectra::frequency {table index} {
    return [expr {[dict get $table start] + $index * [dict get $table step]}]
}

proc spectra::decibels {ratio} {
    if {$ratio <= 0} {
        return -300.0
    }
    return [expr {max(-300.0, 20.0 * log10($ratio))}]
}

# ----------------------------------------------------------------------------
# Lines
# ----------------------------------------------------------------------------

# Line spacing in bins, from the local maxima near the carrier. The
# carrier's own bin is left out of the reference level, because the
# leakage of the deselected port adds to it alone.
proc spectra::spacing {table} {
    variable carrier
    variable search
    variable line_db
    set values [dict get $table selected]
    set centre [bin $table $carrier]
    set reach [expr {int(round($search / [dict get $table step]))}]
    set low [expr {max(1, $centre - $reach)}]
    set high [expr {min([llength $values] - 2, $centre + $reach)}]
    if {$centre < 1 || $centre > [llength $values] - 2} {
        error "the carrier lies outside the spectrum"
    }

    set reference 0.0
    for {set k $low} {$k <= $high} {incr k} {
        if {abs($k - $centre) > 1} {
            set reference [expr {max($reference, [lindex $values $k])}]
        }
    }
    set floor [expr {$reference * pow(10, -$line_db / 20.0)}]

    set lines {}
    for {set k $low} {$k <= $high} {incr k} {
        set value [lindex $values $k]
        if {$value > [lindex $values [expr {$k - 1}]] && $value >= [lindex $values [expr {$k + 1}]]
                && $value >= $floor && $value > 0} {
            lappend lines $k
        }
    }
    if {[llength $lines] < 5} {
        error "[llength $lines] lines found near the carrier"
    }
    if {[lsearch -exact $lines $centre] < 0} {
        error "no line at the carrier"
    }

    set gaps {}
    foreach previous [lrange $lines 0 end-1] next [lrange $lines 1 end] {
        lappend gaps [expr {$next - $previous}]
    }
    set median [lindex [lsort -integer $gaps] [expr {[llength $gaps] / 2}]]
    foreach gap $gaps {
        if {abs($gap - $median) > 1} {
            error "the lines near the carrier are not evenly spaced (gaps of $gaps bins)"
        }
    }
    return [expr {double([lindex $lines end] - [lindex $lines 0]) / ([llength $lines] - 1)}]
}

# Largest bin near line k
proc spectra::line {table values spacing k} {
    variable carrier
    set centre [expr {[bin $table $carrier] + int(round($k * $spacing))}]
    set half [expr {int($spacing / 4)}]
    if {$centre - $half < 0 || $centre + $half >= [llength $values]} {
        error "line $k lies outside the spectrum"
    }
    return [tcl::mathfunc::max {*}[lrange $values [expr {$centre - $half}] [expr {$centre + $half}]]]
}

# Null, main lobe and first sidelobe on one side of the carrier. The null
# is the first line that is a local minimum well below the lobe, refined
# by two straight flanks meeting at zero.
proc spectra::side {table spacing direction} {
    variable null_db
    set values [dict get $table selected]
    set previous [line $table $values $spacing $direction]
    set peak $previous
    set k 2
    while 1 {
        set value [line $table $values $spacing [expr {$direction * $k}]]
        set next [line $table $values $spacing [expr {$direction * ($k + 1)}]]
        set peak [expr {max($peak, $value)}]
        if {$value < $previous && $value <= $next && $value < $peak * pow(10, -$null_db / 20.0)} {
            break
        }
        set previous $value
        incr k
    }
    if {$previous >= $next} {
        set null [expr {$k + $value / ($previous - $value)}]
    } else {
        set null [expr {$k - $value / ($next - $value)}]
    }

    set sidelobe $value
    set j $k
    while 1 {
        incr j
        set value [line $table $values $spacing [expr {$direction * $j}]]
        if {$value < $sidelobe} {
            break
        }
        set sidelobe $value
    }
    return [dict create null [expr {$null * $spacing * [dict get $table step]}] peak $peak sidelobe $sidelobe]
}

# Figures of one spectrum table
proc spectra::measure {table} {
    variable carrier
    set spacing [spacing $table]
    set lower [side $table $spacing -1]
    set upper [side $table $spacing 1]
    set peak [expr {max([dict get $lower peak], [dict get $upper peak])}]
    set sidelobe [expr {max([dict get $lower sidelobe], [dict get $upper sidelobe])}]
    set selected_carrier [line $table [dict get $table selected] $spacing 0]
    set idle_carrier [line $table [dict get $table idle] $spacing 0]
    return [dict create \
        spacing     [expr {$spacing * [dict get $table step]}] \
        lobe        [expr {[dict get $lower null] + [dict get $upper null]}] \
        lower_null  [dict get $lower null] \
        upper_null  [dict get $upper null] \
        sidelobe_db [decibels [expr {$sidelobe / $peak}]] \
        carrier_db  [decibels [expr {$selected_carrier / $peak}]] \
        idle_db     [decibels [expr {$idle_carrier / $selected_carrier}]] \
        reference   $selected_carrier]
}

# Peak-hold plot table in dB of the carrier line
proc spectra::write_plot {table reference path} {
    variable plot_bins
    set selected [dict get $table selected]
    set idle [dict get $table idle]
    set handle [open $path w]
    puts $handle "frequency selected_db idle_db"
    for {set first 0} {$first < [llength $selected]} {incr first $plot_bins} {
        set last [expr {min($first + $plot_bins, [llength $selected]) - 1}]
        set best $first
        for {set k $first} {$k <= $last} {incr k} {
            if {[lindex $selected $k] > [lindex $selected $best]} {
                set best $k
            }
        }
        set idle_peak [tcl::mathfunc::max {*}[lrange $idle $first $last]]
        puts $handle [format "%.6e %.3f %.3f" [frequency $table $best] \
            [decibels [expr {[lindex $selected $best] / $reference}]] \
            [decibels [expr {$idle_peak / $reference}]]]
    }
    close $handle
}

# ----------------------------------------------------------------------------
# Runs
# ----------------------------------------------------------------------------

# Command under /usr/bin/time
proc spectra::timed {directory name command} {
    set times [file join $directory $name.time]
    set log [file join $directory $name.log]
    file delete -force $times
    set status [catch {exec /usr/bin/time -f "%U %S %e" -o $times {*}$command > $log 2>@1} message]
    if {$status} {
        error "$name failed (see $log)"
    }
    set handle [open $times r]
    set fields [lindex [split [string trim [read $handle]] "\n"] end]
    close $handle
    if {[llength $fields] != 3} {
        error "no time was recorded for $name"
    }
    lassign $fields user system wall
    return [dict create cpu [expr {$user + $system}] wall $wall log $log]
}

proc spectra::check_log {path} {
    set handle [open $path r]
    set text [read $handle]
    close $handle
    foreach line [split $text "\n"] {
        if {[regexp -nocase {^\s*error} $line]} {
            error "ngspice reported '[string trim $line]' in $path"
        }
    }
}

# Top deck around one bench of the model
proc spectra::model_run {directory name bench parameters outputs} {
    variable root
    variable model_parameters
    variable corner_parameters
    set deck [file join $directory $name.sp]
    set handle [open $deck w]
    puts $handle "* kisteer spectra: $name"
    puts $handle ".include [file join $root benches $bench]"
    puts $handle ".include $model_parameters"
    foreach {key value} [concat $corner_parameters $parameters] {
        puts $handle ".param $key=$value"
    }
    puts $handle ".end"
    close $handle

    foreach output $outputs {
        file delete -force [file join $directory $output]
    }
    set times [timed $directory $name [list sh -c "cd '$directory' && ngspice -b '$deck'"]]
    check_log [dict get $times log]
    foreach output $outputs {
        if {![file exists [file join $directory $output]]} {
            error "$name wrote no $output"
        }
    }
    return $times
}

# Wall time between two record writes
proc spectra::gap {first second} {
    foreach path [list $first $second] {
        if {![file exists $path]} {
            error "no record $path"
        }
    }
    set begin [exec stat -c %.9Y $first]
    set end [exec stat -c %.9Y $second]
    if {$end <= $begin} {
        error "$second was written before $first"
    }
    return [expr {$end - $begin}]
}

# Isolated wavelet widths of one folder
proc spectra::widths {directory} {
    variable root
    set widths [dict create]
    foreach mode {fast eco} {
        set command [list tclsh [file join $root tcl envelope.tcl] width -edges 2 -end 7.5e-9 \
            [file join $directory isolated_${mode}_b.dat] [file join $directory isolated_${mode}_a.dat] $mode]
        if {[catch {exec {*}$command 2>@1} output]} {
            error "the width measurement failed in $directory: $output"
        }
        foreach port {a b} {
            if {![regexp -line "^width_${mode}_${port}_ps = (\\S+)$" $output -> value]
                    || ![string is double -strict $value]} {
                error "no width of port [string toupper $port] in $mode mode in $directory"
            }
            dict set widths $mode $port $value
        }
    }
    return $widths
}

# Model parameters of the corner
proc spectra::read_parameters {path} {
    set names {gain_fast_db gain_eco_db iso_fast_db iso_eco_db tau_delay_fast tau_delay_eco
               tau_on_fast tau_off_fast tau_on_eco tau_off_eco tau_network
               tau_recovery_fast excursion_fast advance_fast
               tau_recovery_eco excursion_eco advance_eco
               idd_fast_a idd_fast_b idd_eco_a idd_eco_b idd_pd}
    if {![file readable $path]} {
        error "no model parameters in $path"
    }
    set handle [open $path r]
    set text [read $handle]
    close $handle
    set parameters [dict create]
    foreach name $names {
        if {![regexp -line "^\\.param\\s+$name\\s*=\\s*(\\S+)\\s*$" $text -> value]
                || ![string is double -strict $value]} {
            error "$path gives no value of $name"
        }
        dict set parameters $name $value
    }
    return $parameters
}

# ----------------------------------------------------------------------------
# Report
# ----------------------------------------------------------------------------

proc spectra::write_report {path} {
    variable records
    variable results
    variable timing
    variable failures
    variable model_command
    variable transistor_command

    set handle [open $path w]
    puts $handle ".. ==========================================================================="
    puts $handle ".. spectra.rst              Generated by tcl/spectra.tcl, do not edit"
    puts $handle ".. ==========================================================================="
    puts $handle ""
    rst::title $handle "kisteer pulse-train spectra" =
    rst::paragraph $handle "kisteer cuts the CW carrier at 24.125 GHz into wavelets, one for\
        each CTRL pulse. The spectra below come from the Verilog-A model, because\
        a record that resolves the spectral lines is far too long for the\
        transistors. The model takes its parameters from the model bench at tt on\
        the extracted core (``$model_command``), run afresh by ``make spectra``,\
        which writes this file with tcl/spectra.tcl. Failures are listed as they\
        occurred."

    rst::title $handle "1. Records" -
    rst::paragraph $handle "CTRL idles low, so port A carries the carrier between wavelets and\
        every pulse selects port B. Port B is called the selected port and port A\
        the idle port. The carrier is at -20 dBm from 100 ohm, each CTRL edge\
        takes 30 ps from 10 to 90 percent through 50 ohm, and the pulse width is\
        taken at half the CTRL level. Each record is 400 ns long in 2^19 equal\
        steps, so it holds a whole number of pulse periods and of carrier periods.\
        Its spectrum is the FFT of each port's differential output with a\
        rectangular window on a 2.5 MHz grid. The records were run as follows."
    set rows [list {Mode Width PRF Pulses "CPU time" Status}]
    foreach record $records {
        lassign $record mode width prf
        set key $mode/$prf
        set status ok
        set cpu ""
        if {[dict exists $results $key error]} {
            set status "failed"
        }
        if {[dict exists $results $key cpu]} {
            set cpu [format "%.1f s" [dict get $results $key cpu]]
        }
        lappend rows [list $mode "[expr {int(round($width * 1e12))}] ps" \
            "[expr {int(round($prf / 1e6))}] MHz" [expr {int(round(400e-9 * $prf))}] $cpu $status]
    }
    rst::table $handle $rows

    rst::title $handle "2. Spectral figures" -
    rst::paragraph $handle "The main lobe is measured null to null about the carrier on the\
        lines of the selected port, and its peak is the strongest line of the lobe\
        other than the carrier's own. The sidelobe is the higher of the two first\
        sidelobes. The carrier line of the selected port is given against that\
        peak, because the leakage of port B between wavelets adds to the carrier\
        line alone. The idle port's carrier line is given against the selected\
        port's. An ideal rectangle of width T has a main lobe of 2/T and sidelobes\
        at -13.3 dB. The following table gives the figures at tt."
    set rows [list {Mode Width PRF "Line spacing" "Main lobe" "First sidelobe" "Carrier over lobe" "Idle carrier"}]
    foreach record $records {
        lassign $record mode width prf
        set key $mode/$prf
        set head [list $mode "[expr {int(round($width * 1e12))}] ps" "[expr {int(round($prf / 1e6))}] MHz"]
        if {[dict exists $results $key figures]} {
            set figures [dict get $results $key figures]
            lappend rows [concat $head [list \
                [format "%.4f MHz" [expr {[dict get $figures spacing] / 1e6}]] \
                [format "%.3f GHz" [expr {[dict get $figures lobe] / 1e9}]] \
                [format "%.2f dB" [dict get $figures sidelobe_db]] \
                [format "%.2f dB" [dict get $figures carrier_db]] \
                [format "%.2f dB" [dict get $figures idle_db]]]]
        } else {
            lappend rows [concat $head {failed "" "" "" ""}]
        }
    }
    rst::table $handle $rows
    set matched 0
    foreach record $records {
        lassign $record mode width prf
        if {[dict exists $results $mode/$prf figures]
                && abs([dict get $results $mode/$prf figures spacing] - $prf) <= 1e-6 * $prf} {
            incr matched
        }
    }
    rst::paragraph $handle "The line spacing equals the PRF within 1 ppm in $matched of the\
        [llength $records] records."
    rst::paragraph $handle "The fast-mode spectrum at 20 MHz is written to\
        build/spectra/spectrum_fast.dat, each point the largest bin of a 10 MHz\
        group, in dB of the selected port's carrier line."

    rst::title $handle "3. Isolated wavelets on the model and the transistors" -
    rst::paragraph $handle "The model and the transistors ran the isolated bench in the same\
        run, four records each of a 500 ps CTRL pulse after 5.5 ns of idle, one\
        per port and mode, each after its own reset and operating point. The\
        transistors ran under ``$transistor_command``, and the model ran the same\
        records with the same steps (benches/spectra_isolated.sp). The wavelet\
        widths were read from both by the envelope measurement of the isolated\
        bench, as follows."
    set rows [list {Mode Port Model Transistors Difference}]
    foreach mode {fast eco} label {fast economy} {
        foreach port {a b} {
            set row [list $label [string toupper $port]]
            if {[dict exists $timing model widths] && [dict exists $timing transistors widths]} {
                set model [dict get $timing model widths $mode $port]
                set transistors [dict get $timing transistors widths $mode $port]
                lappend row [format "%.1f ps" $model] [format "%.1f ps" $transistors] \
                    [format "%.1f ps" [expr {$model - $transistors}]]
            } else {
                lappend row failed "" ""
            }
            lappend rows $row
        }
    }
    rst::table $handle $rows
    if {[dict exists $timing model widths] && [dict exists $timing transistors widths]} {
        set shares {}
        foreach mode {fast eco} pulse {500.0 1000.0} {
            set model [expr {([dict get $timing model widths $mode a] + [dict get $timing model widths $mode b]) / 2}]
            set transistors [expr {([dict get $timing transistors widths $mode a] + [dict get $timing transistors widths $mode b]) / 2}]
            lappend shares [expr {100.0 * ($model - $transistors) / ($pulse + $model - 500.0)}]
        }
        set phrases {}
        foreach share $shares {
            lappend phrases [format "%.1f percent %s" [expr {abs($share)}] [expr {$share > 0 ? "narrower" : "wider"}]]
        }
        rst::paragraph $handle [format "The main lobe scales as the inverse of the width, so\
            the lobes of section 2 are expected to be about %s than those of the\
            transistors for the 500 ps fast-mode pulses and %s for the 1 ns\
            economy-mode pulses, if the width difference stays the same at 1 ns." {*}$phrases]
    }

    rst::paragraph $handle "The time of one record is the wall time between the writes of the\
        fast-mode port B and port A records, read from the files' modification\
        times, which covers the reset, operating point, transient and write of the\
        port A record. The CPU time is that of the whole process under\
        /usr/bin/time, and only the transistor side loads the kit's model\
        libraries. The timing was as follows."
    set rows [list {Source "One record, wall" "Whole run, CPU" "Whole run, wall"}]
    foreach source {model transistors} {
        if {[dict exists $timing $source record]} {
            lappend rows [list $source \
                [format "%.3f s" [dict get $timing $source record]] \
                [format "%.2f s" [dict get $timing $source cpu]] \
                [format "%.2f s" [dict get $timing $source wall]]]
        } else {
            lappend rows [list $source failed "" ""]
        }
    }
    rst::table $handle $rows
    if {[dict exists $timing model record] && [dict exists $timing transistors record]} {
        set ratio [expr {[dict get $timing transistors record] / [dict get $timing model record]}]
        set whole [expr {[dict get $timing transistors cpu] / [dict get $timing model cpu]}]
        set load [expr {[dict get $timing transistors cpu] / [dict get $timing transistors wall]}]
        rst::paragraph $handle [format "One record takes %.0f times longer on the transistors than on\
            the model, and the whole run %.0f times more CPU time. The transistor\
            run used %.2f s of CPU per second of wall time, so its wall time stands\
            for its CPU time. Modification times advance by the kernel's clock tick,\
            a few ms, so the model's record time is known to that step only." $ratio $whole $load]
    }

    if {[llength $failures]} {
        rst::title $handle "4. Failures" -
        rst::paragraph $handle "The following steps failed, with the message each gave."
        set rows [list {Step Message}]
        foreach failure $failures {
            lappend rows $failure
        }
        rst::table $handle $rows
    }
    close $handle
}

# ----------------------------------------------------------------------------
# Main
# ----------------------------------------------------------------------------

proc spectra::attempt {step script} {
    variable failures
    if {[catch {uplevel 1 $script} message]} {
        lappend failures [list $step [string map {"\n" " "} $message]]
        puts stderr "spectra: $step: $message"
        return 0
    }
    return 1
}

proc spectra::main {} {
    variable root [pwd]
    variable records
    variable results [dict create]
    variable timing [dict create]
    variable failures {}
    variable model_parameters
    variable corner_parameters
    variable model_command
    variable transistor_command

    set build [file join $root build spectra]
    set runs [file join $build runs]
    set signoff_out [file join build spectra signoff]
    file mkdir $runs
    set records {
        {fast    500e-12 10e6 0}
        {fast    500e-12 20e6 0}
        {fast    500e-12 50e6 0}
        {economy 1e-9    10e6 1}
        {economy 1e-9    20e6 1}
        {economy 1e-9    50e6 1}
    }
    set model_command "signoff sim signoff/kisteer.toml model --corner tt -j 1 --out $signoff_out"
    set transistor_command "signoff sim signoff/kisteer.toml isolated --corner tt -j 1 --out $signoff_out"

    # model parameters at tt
    # Every signoff sim empties its spec folder, so the parameters and the
    # simulator set-up are copied out before the isolated bench runs.
    set ready [attempt "model bench" {
        file delete -force [file join $build model_parameters.spice] [file join $build spectrum_fast.dat]
        timed $build model_bench $model_command
        set folder [file join $signoff_out spec model tt]
        file copy -force [file join $folder model_parameters.spice] [file join $build model_parameters.spice]
        set model_parameters [file join $build model_parameters.spice]
        read_parameters $model_parameters
        set header [open [file join $folder header.spice] r]
        set text [read $header]
        close $header
        set corner_parameters {}
        foreach name {vdd vctl} {
            if {![regexp -line "^\\.param\\s+$name=(\\S+)\\s*$" $text -> value] || ![string is double -strict $value]} {
                error "the tt header gives no $name"
            }
            lappend corner_parameters $name $value
        }
        set init [file join $signoff_out spice .spiceinit]
        file copy -force $init [file join $runs .spiceinit]
        set handle [open [file join $runs .spiceinit] r]
        set text [read $handle]
        close $handle
        if {![regexp {osdi\s+\S*kisteer\.osdi} $text] || ![regexp {num_threads=1} $text]} {
            error "$init does not load the model on one thread"
        }
        set ::env(SPICE_USERINIT_DIR) $runs
    }]

    # pulse trains
    if {$ready} {
        foreach record $records {
            lassign $record mode width prf economy
            set key $mode/$prf
            set name train_${mode}_[expr {int(round($prf / 1e6))}]meg
            attempt "$mode, [expr {int(round($prf / 1e6))}] MHz" {
                dict set results $key error 1
                set times [model_run $runs $name spectra_train.sp \
                    [list prf $prf width $width economy $economy] {spectrum.dat}]
                dict set results $key cpu [dict get $times cpu]
                set path [file join $runs $name.dat]
                file rename -force [file join $runs spectrum.dat] $path
                set table [read_table $path]
                set figures [measure $table]
                dict set results $key figures $figures
                dict unset results $key error
                if {$mode eq "fast" && $prf == 20e6} {
                    write_plot $table [dict get $figures reference] [file join $build spectrum_fast.dat]
                }
                puts [format "spectra: %s %s MHz: spacing %.4f MHz, lobe %.3f GHz, sidelobe %.2f dB, carrier %.2f dB, idle %.2f dB" \
                    $mode [expr {$prf / 1e6}] [expr {[dict get $figures spacing] / 1e6}] \
                    [expr {[dict get $figures lobe] / 1e9}] [dict get $figures sidelobe_db] \
                    [dict get $figures carrier_db] [dict get $figures idle_db]]
                if {abs([dict get $figures spacing] - $prf) > 1e-6 * $prf} {
                    error [format "the line spacing of %.6g Hz is not the PRF" [dict get $figures spacing]]
                }
            }
        }

        # isolated wavelet on the model
        attempt "isolated wavelet, model" {
            set times [model_run $runs isolated spectra_isolated.sp {} \
                {isolated_fast_b.dat isolated_fast_a.dat isolated_eco_b.dat isolated_eco_a.dat}]
            set record [gap [file join $runs isolated_fast_b.dat] [file join $runs isolated_fast_a.dat]]
            dict set timing model [dict merge $times [dict create record $record]]
            dict set timing model widths [widths $runs]
        }
    }

    # isolated wavelet on the transistors
    attempt "isolated wavelet, transistors" {
        set times [timed $build isolated_bench $transistor_command]
        set folder [file join $signoff_out spec isolated tt]
        set record [gap [file join $folder isolated_fast_b.dat] [file join $folder isolated_fast_a.dat]]
        dict set timing transistors [dict merge $times [dict create record $record]]
        dict set timing transistors widths [widths $folder]
    }

    write_report [file join $root doc spectra.rst]
    puts "spectra: wrote doc/spectra.rst, [llength $failures] failed steps"
    return [llength $failures]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    exit [expr {[spectra::main] > 0}]
}
