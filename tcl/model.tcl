# ============================================================================
# model.tcl                Model parameters from block runs, and agreement
# ============================================================================

source [file join [file dirname [file normalize [info script]]] envelope.tcl]

namespace eval model {
    variable root [pwd]
    variable benches [file join [pwd] benches]
    variable committed [file join [pwd] model kisteer_params.lib]
    variable ln9 [expr {log(9.0)}]
    variable ln2 [expr {log(2.0)}]

    # median of the sum of three equal first-order sections, in units of
    # one section's time constant
    variable chain_median 2.67406

    # Boltzmann's constant over the electron charge, V/K
    variable boltzmann 8.617333e-5

    # static levels of the emitter nodes must differ by at least this much
    variable least_swing 0.05

    # parameter set, in the order of the generated file
    variable names {
        gain_fast_db gain_eco_db iso_fast_db iso_eco_db
        tau_on_fast tau_off_fast tau_delay_fast tau_release_fast
        tau_on_eco tau_off_eco tau_delay_eco tau_release_eco
        tau_recovery_fast excursion_fast advance_fast
        tau_recovery_eco excursion_eco advance_eco
        tau_network
        idd_fast_a idd_fast_b idd_eco_a idd_eco_b idd_pd
    }
    variable in_decibels {gain_fast_db gain_eco_db iso_fast_db iso_eco_db}
}

# ----------------------------------------------------------------------------
# Runs
# ----------------------------------------------------------------------------

# Write a top deck around one bench file and run it in the run folder.
# Returns the log. Any error line of ngspice, or a missing output, fails.
proc model::run {name bench parameters outputs} {
    variable benches
    set directory $::env(SIGNOFF_DIR)
    set deck [file join $directory $name.sp]
    set handle [open $deck w]
    puts $handle "* kisteer model bench: $name"
    puts $handle ".include $::env(SIGNOFF_HEADER)"
    puts $handle ".include $::env(SIGNOFF_NETLIST)"
    puts $handle ".include [file join $benches $bench]"

    # the bench files set defaults, so the corner and the run come last
    puts $handle ".param vdd=$::env(SIGNOFF_VDD) vctl=$::env(SIGNOFF_VCTL)"
    foreach {key value} $parameters {
        puts $handle ".param $key=$value"
    }
    puts $handle ".end"
    close $handle

    foreach output $outputs {
        file delete -force [file join $directory $output]
    }

    # ngspice's notes on stderr would split its printed values on stdout
    set status [catch {exec sh -c "cd '$directory' && ngspice -b '$deck' 2> '$name.err'"} log]
    set handle [open [file join $directory $name.err] r]
    set notes [read $handle]
    close $handle
    set handle [open [file join $directory $name.log] w]
    puts $handle $log
    puts $handle $notes
    close $handle
    if {$status} {
        error "ngspice failed on $name (see $name.log)"
    }
    foreach line [split "$log\n$notes" "\n"] {
        if {[regexp -nocase {^\s*error} $line]} {
            error "ngspice reported '[string trim $line]' on $name"
        }
    }
    foreach output $outputs {
        if {![file exists [file join $directory $output]]} {
            error "$name wrote no $output"
        }
    }
    return $log
}

# A value that ngspice printed as "name = number".
proc model::printed {log name} {
    if {![regexp -line "^$name\\s*=\\s*(\\S+)" $log -> value] || ![string is double -strict $value]} {
        error "no value of $name was printed"
    }
    return $value
}

proc model::edges {path} {
    set waves [envelope::prepare $path]
    return [list $waves [envelope::edge_figures $waves]]
}

proc model::column {figures key} {
    set values {}
    foreach entry $figures {
        lappend values [dict get $entry $key]
    }
    return $values
}

proc model::mean {values} {
    return [expr {[tcl::mathop::+ {*}$values] / double([llength $values])}]
}

# ----------------------------------------------------------------------------
# Parameters
# ----------------------------------------------------------------------------

# Core section and control delays of one mode from the core's own edges.
# One first-order section has a 10-90 time of ln 9 tau and reaches half
# way after ln 2 tau. The delay chain takes the rest of the delay to the
# new envelope's 50 percent point on the first edge, which starts from the
# static state as every wavelet does. The release chain takes the rest of
# the delay to the old envelope's 50 percent point, averaged over the
# train's edges, because a wavelet ends a pulse width after it starts.
proc model::core_parameters {figures mode} {
    variable ln9
    variable ln2
    variable chain_median
    set on  [expr {[tcl::mathfunc::max {*}[column $figures rise]] / $ln9}]
    set off [expr {[tcl::mathfunc::max {*}[column $figures fall]] / $ln9}]
    if {[llength $figures] < 2} {
        error "the $mode core run has fewer than two edges"
    }
    set chain [expr {[dict get [lindex $figures 0] delay] - $ln2 * $on}]
    if {$chain <= 0} {
        error "the $mode core delay is shorter than its own section"
    }
    set release [expr {[mean [column [lrange $figures 1 end] release]] - $ln2 * $off}]
    if {$release <= 0} {
        error "the $mode core release is shorter than its own section"
    }
    return [dict create tau_on_$mode $on tau_off_$mode $off \
        tau_delay_$mode [expr {$chain / $chain_median}] tau_release_$mode [expr {$release / $chain_median}]]
}

# Envelope section of the output network, from the mean of the -3 dB half
# bandwidths below and above the carrier. The spiral network stays flat
# down to the bottom of the sweep, so a side with no edge in the sweep
# counts to the sweep's end, which still overstates the time constant.
proc model::network_parameter {path} {
    set handle [open $path r]
    set lines [split [string trim [read $handle]] "\n"]
    close $handle
    if {[lindex $lines 0 0] ne "frequency" || [lindex $lines 0 1] ne "transimpedance"} {
        error "$path is not a transimpedance sweep"
    }
    set frequencies {}
    set values {}
    foreach line [lrange $lines 1 end] {
        lassign $line frequency value
        if {[llength $line] != 2 || ![string is double -strict $frequency] || ![string is double -strict $value]} {
            error "unreadable line in $path: $line"
        }
        lappend frequencies $frequency
        lappend values $value
    }
    if {[llength $values] < 3} {
        error "$path holds no sweep"
    }
    set carrier $envelope::carrier
    set centre 0
    while {$centre + 1 < [llength $frequencies] && [lindex $frequencies [expr {$centre + 1}]] <= $carrier} {
        incr centre
    }
    set level [expr {[lindex $values $centre] / sqrt(2.0)}]
    set widths {}
    set found 0
    foreach direction {-1 1} end [list [lindex $frequencies 0] [lindex $frequencies end]] {
        set width [expr {abs($end - $carrier)}]
        for {set k $centre} {$k >= 0 && $k < [llength $values]} {incr k $direction} {
            set value [lindex $values $k]
            if {$value < $level} {
                set previous [expr {$k - $direction}]
                set share [expr {([lindex $values $previous] - $level) / ([lindex $values $previous] - $value)}]
                set edge [expr {[lindex $frequencies $previous] + $share * ([lindex $frequencies $k] - [lindex $frequencies $previous])}]
                set width [expr {abs($edge - $carrier)}]
                incr found
                break
            }
        }
        lappend widths $width
    }
    if {$found == 0} {
        error "the output network has no -3 dB edge in the sweep"
    }
    set width [expr {([lindex $widths 0] + [lindex $widths 1]) / 2.0}]
    return [expr {1.0 / (2 * acos(-1) * $width)}]
}

# Emitter nodes of both pairs from the core run, as a dict of lists.
proc model::node_record {path} {
    set table [envelope::read_table $path {ctrl ea eb}]
    return [dict create time [dict get $table time] ctrl [dict get $table ctrl] \
        ea [dict get $table ea] eb [dict get $table eb]]
}

# Value of a record at one time, interpolated between samples.
proc model::value_at {times values time} {
    set count [llength $times]
    if {$time < [lindex $times 0] || $time > [lindex $times end]} {
        error "time [format %.4g $time] s is outside the record"
    }
    set low 0
    set high [expr {$count - 1}]
    while {$high - $low > 1} {
        set middle [expr {($low + $high) / 2}]
        if {[lindex $times $middle] <= $time} {
            set low $middle
        } else {
            set high $middle
        }
    }
    set t0 [lindex $times $low]
    set t1 [lindex $times $high]
    set v0 [lindex $values $low]
    set v1 [lindex $values $high]
    if {$t1 == $t0} {
        return $v0
    }
    return [expr {$v0 + ($v1 - $v0) * ($time - $t0) / ($t1 - $t0)}]
}

# Recovery section and delay advance of one mode from the core run.
# Before the first edge port A is selected and port B idle, which gives
# the selected and the idle level of an emitter node. A let-go node is
# charged by its own pair, whose current decays as CE VT / t, so its
# recovered share follows ln(1 + t / tau) / n, with n its excursion over
# VT. At each later edge the node of the port about to be selected has
# come back part of the way since its port let go (the old current's 50
# percent point of the edge before), and tau is the mean over those edges.
# The advance of an unrecovered node is the delay that those edges save
# over the shortfall that the model's own section holds where its delay
# chain crosses.
proc model::recovery_parameters {figures nodes tau_on thermal mode} {
    variable ln2
    variable least_swing
    if {[llength $figures] < 2} {
        error "the $mode core run has fewer than two edges"
    }
    if {$thermal <= 0} {
        error "the thermal voltage is not positive"
    }
    set times [dict get $nodes time]
    set first [dict get [lindex $figures 0] time]
    set window_start [expr {$first - 250e-12}]
    set window_end [expr {$first - 50e-12}]
    set selected {}
    set idle {}
    foreach time $times selected_value [dict get $nodes ea] idle_value [dict get $nodes eb] {
        if {$time >= $window_start && $time <= $window_end} {
            lappend selected $selected_value
            lappend idle $idle_value
        }
    }
    if {[llength $selected] < 2} {
        error "the $mode core run holds no static state before its first edge"
    }
    set selected [mean $selected]
    set idle [mean $idle]
    set swing [expr {$idle - $selected}]
    if {$swing < $least_swing} {
        error "the idle emitter node of the $mode core run sits only [format %.3g $swing] V above the selected one"
    }
    set excursion [expr {$swing / $thermal}]

    set first_delay [dict get [lindex $figures 0] delay]
    set taus {}
    set spans {}
    for {set k 1} {$k < [llength $figures]} {incr k} {
        set entry [lindex $figures $k]
        set before [lindex $figures [expr {$k - 1}]]
        set time [dict get $entry time]
        set node [expr {[dict get $entry selected] eq "outb" ? "eb" : "ea"}]
        set level [value_at $times [dict get $nodes $node] $time]
        set share [expr {($level - $selected) / $swing}]
        if {$share <= 0 || $share >= 1} {
            error "the $mode emitter node at the edge at [format %.4g $time] s is not partly recovered (share [format %.3g $share])"
        }
        set span [expr {$time - [dict get $before time] - [dict get $before release]}]
        if {$span <= 0} {
            error "an edge of the $mode core run comes before the old current's 50 percent point of the edge before"
        }
        lappend spans $span
        lappend taus [expr {$span / (exp($excursion * $share) - 1)}]
    }
    set tau [mean $taus]

    set advances {}
    for {set k 1} {$k < [llength $figures]} {incr k} {
        set delay [dict get [lindex $figures $k] delay]
        set span [expr {[lindex $spans [expr {$k - 1}]] + $delay - $ln2 * $tau_on}]
        set shortfall [expr {1 - log(1 + $span / $tau) / $excursion}]
        if {$shortfall <= 0} {
            error "the $mode recovery section is back at the idle level before the edge at [format %.4g [dict get [lindex $figures $k] time]] s"
        }
        lappend advances [expr {($first_delay - $delay) / $shortfall}]
    }
    set advance [mean $advances]
    if {$advance < 0} {
        error "the $mode train edges come later than the first edge from the static state"
    }
    return [dict create tau_recovery_$mode $tau excursion_$mode $excursion advance_$mode $advance]
}

# ----------------------------------------------------------------------------
# Parameter sets
# ----------------------------------------------------------------------------

# One corner's section of a parameter set file, as a dict.
proc model::read_parameter_set {path corner} {
    variable names
    if {![file readable $path]} {
        error "no parameter set in $path"
    }
    set handle [open $path r]
    set lines [split [read $handle] "\n"]
    close $handle

    set inside 0
    set found 0
    set result [dict create]
    set number 0
    foreach line $lines {
        incr number
        set text [string trim $line]
        if {$text eq "" || [string index $text 0] eq "*"} {
            continue
        }
        if {[regexp -nocase {^\.lib\s+(\S+)$} $text -> section]} {
            if {$inside} {
                error "$path, line $number: a section opens inside another"
            }
            set inside 1
            set current $section
            if {$section eq $corner} {
                incr found
            }
        } elseif {[regexp -nocase {^\.endl(\s+(\S+))?$} $text -> - section]} {
            if {!$inside || ($section ne "" && $section ne $current)} {
                error "$path, line $number: '$text' closes no open section"
            }
            set inside 0
        } elseif {$inside && [regexp {^\.param\s+(\w+)\s*=\s*(\S+)$} $text -> name value]} {
            if {![string is double -strict $value] || [string match -nocase *nan* $value]} {
                error "$path, line $number: '$value' is not a number"
            }
            if {$current eq $corner} {
                if {[dict exists $result $name]} {
                    error "$path, line $number: $name is set twice at $corner"
                }
                dict set result $name $value
            }
        } else {
            error "$path, line $number: unreadable line '$text'"
        }
    }
    if {$inside} {
        error "$path ends inside a section"
    }
    if {$found == 0} {
        error "$path holds no parameter set at corner $corner"
    }
    if {$found > 1} {
        error "$path holds corner $corner twice"
    }
    foreach name $names {
        if {![dict exists $result $name]} {
            error "$path lacks $name at corner $corner"
        }
    }
    foreach name [dict keys $result] {
        if {$name ni $names} {
            error "$path sets $name at corner $corner, which the model does not take"
        }
    }
    return $result
}

# Largest difference between two parameter sets, in percent of the
# committed value. A gain or isolation is compared as a linear ratio, so
# that a gain near 0 dB is not read as a large relative change. Returns
# the figure and the parameter that sets it.
proc model::drift {derived committed} {
    variable names
    variable in_decibels
    set worst -1.0
    set worst_name ""
    foreach name $names {
        foreach set [list $derived $committed] label {derived committed} {
            if {![dict exists $set $name]} {
                error "the $label set lacks $name"
            }
        }
        set new [dict get $derived $name]
        set old [dict get $committed $name]
        if {$name in $in_decibels} {
            set change [expr {100.0 * abs(pow(10.0, ($new - $old) / 20.0) - 1.0)}]
        } elseif {$old == 0} {
            error "the committed $name is zero"
        } else {
            set change [expr {100.0 * abs($new - $old) / abs($old)}]
        }
        if {$change > $worst} {
            set worst $change
            set worst_name $name
        }
    }
    return [list $worst $worst_name]
}

# Parameter set file of several corners, from a dict of corner to set.
proc model::write_parameter_set {path sets generator} {
    variable names
    set handle [open $path w]
    puts $handle "* ============================================================================"
    puts $handle [format "* %-24s %s" [file tail $path] "Model parameters at each corner"]
    puts $handle "* ============================================================================"
    puts $handle ""
    puts $handle "* Generated by $generator from the model bench at each corner."
    puts $handle "* Include one corner with .lib kisteer_params.lib CORNER."
    dict for {corner set} $sets {
        puts $handle ""
        puts $handle ".lib $corner"
        foreach name $names {
            if {![dict exists $set $name]} {
                close $handle
                file delete $path
                error "the set of corner $corner lacks $name"
            }
            puts $handle [format ".param %-17s = %.6g" $name [dict get $set $name]]
        }
        puts $handle ".endl $corner"
    }
    close $handle
}

# ----------------------------------------------------------------------------
# Agreement
# ----------------------------------------------------------------------------

# Largest difference of one figure at any edge of two runs.
proc model::worst_difference {model_figures transistor_figures key} {
    if {[llength $model_figures] != [llength $transistor_figures]} {
        error "the model gave [llength $model_figures] edges and the transistors [llength $transistor_figures]"
    }
    if {[llength $model_figures] == 0} {
        error "no edge to compare"
    }
    set worst 0.0
    foreach model_value [column $model_figures $key] transistor_value [column $transistor_figures $key] {
        set worst [expr {max($worst, abs($model_value - $transistor_value))}]
    }
    return $worst
}

# Worst edge of one figure, model against transistors, in percent.
proc model::worst_error_pct {model_figures transistor_figures key} {
    set model_worst [tcl::mathfunc::max {*}[column $model_figures $key]]
    set transistor_worst [tcl::mathfunc::max {*}[column $transistor_figures $key]]
    return [list $model_worst $transistor_worst \
        [expr {100.0 * abs($model_worst - $transistor_worst) / $transistor_worst}]]
}

# Selected envelope of port A in the static state before the first edge.
proc model::static_level {waves} {
    set start [dict get $waves start]
    set step  [dict get $waves step]
    set first [lindex [dict get $waves edges] 0 0]
    return [envelope::mean_between [dict get $waves outa] $start $step [expr {$first - 250e-12}] [expr {$first - 50e-12}]]
}

proc model::main {} {
    variable names
    variable committed
    variable boltzmann
    set directory $::env(SIGNOFF_DIR)
    set parameters [dict create]
    set thermal [expr {$boltzmann * ($::env(SIGNOFF_TEMP) + 273.15)}]

    # block runs of the core
    foreach mode {fast eco} economy {0 1} {
        run core_$mode model_core.sp [list economy $economy] {core.dat}
        set path [file join $directory core_$mode.dat]
        file rename -force [file join $directory core.dat] $path
        lassign [edges $path] waves figures
        set core [core_parameters $figures $mode]
        set recovery [recovery_parameters $figures [node_record $path] [dict get $core tau_on_$mode] $thermal $mode]
        set parameters [dict merge $parameters $core $recovery]
    }
    run network model_network.sp {} {network.dat}
    dict set parameters tau_network [network_parameter [file join $directory network.dat]]
    set log [run gain model_gain.sp {} {}]
    foreach name {gain_fast_db gain_eco_db iso_fast_db iso_eco_db idd_fast_a idd_fast_b idd_eco_a idd_eco_b idd_pd} {
        dict set parameters $name [printed $log $name]
    }

    # parameter table of this corner
    set handle [open [file join $directory model_parameters.spice] w]
    puts $handle "* kisteer model parameters at corner $::env(SIGNOFF_CORNER), written by tcl/model.tcl"
    foreach name $names {
        puts $handle [format ".param %-17s = %.6g" $name [dict get $parameters $name]]
    }
    close $handle
    dict for {name value} $parameters {
        if {[string match tau_* $name] || [string match advance_* $name]} {
            puts [format "%s_ps = %.3f" $name [expr {$value * 1e12}]]
        } elseif {[string match excursion_* $name]} {
            puts [format "%s = %.3f" $name $value]
        }
    }

    # make model-params takes the set alone
    if {[info exists ::env(MODEL_PARAMETERS_ONLY)] && $::env(MODEL_PARAMETERS_ONLY) eq "1"} {
        return
    }

    # the model and the extracted transistors under one stimulus, each mode
    set results [dict create]
    foreach mode {fast eco} economy {0 1} {
        run model_$mode model_rise.sp [concat $parameters [list economy $economy]] {model_edges.dat}
        file rename -force [file join $directory model_edges.dat] [file join $directory model_edges_$mode.dat]
        run transistors_$mode rise_$mode.sp {} {edges.dat}
        file rename -force [file join $directory edges.dat] [file join $directory edges_$mode.dat]
        lassign [edges [file join $directory model_edges_$mode.dat]] model_waves model_figures
        lassign [edges [file join $directory edges_$mode.dat]] transistor_waves transistor_figures
        dict set results $mode [dict create model $model_figures transistors $transistor_figures \
            model_waves $model_waves transistor_waves $transistor_waves]
    }

    # rise and fall of the worst edge
    foreach mode {fast eco} tag {"" _eco} {
        set model_figures [dict get $results $mode model]
        set transistor_figures [dict get $results $mode transistors]
        foreach key {rise fall} {
            lassign [worst_error_pct $model_figures $transistor_figures $key] model_worst transistor_worst error
            puts [format "model_%s%s_ps = %.3f" $key $tag [expr {$model_worst * 1e12}]]
            puts [format "transistor_%s%s_ps = %.3f" $key $tag [expr {$transistor_worst * 1e12}]]
            puts [format "%s%s_error_pct = %.3f" $key $tag $error]
        }
    }

    # delay and release at every edge
    foreach key {delay release} {
        set worst 0.0
        foreach mode {fast eco} {
            set difference [worst_difference [dict get $results $mode model] [dict get $results $mode transistors] $key]
            puts [format "%s_%s_error_ps = %.3f" $key $mode [expr {$difference * 1e12}]]
            set worst [expr {max($worst, $difference)}]
        }
        puts [format "%s_error_ps = %.3f" $key [expr {$worst * 1e12}]]
    }
    set worst 0.0
    foreach mode {fast eco} {
        set first [expr {[dict get [lindex [dict get $results $mode model] 0] delay] \
            - [dict get [lindex [dict get $results $mode transistors] 0] delay]}]
        set worst [expr {max($worst, abs($first))}]
    }
    puts [format "first_delay_error_ps = %.3f" [expr {$worst * 1e12}]]

    # static gain
    foreach mode {fast eco} tag {"" _eco} {
        set ratio [expr {[static_level [dict get $results $mode model_waves]] / [static_level [dict get $results $mode transistor_waves]]}]
        puts [format "gain%s_error_db = %.3f" $tag [expr {abs(20 * log10($ratio))}]]
    }

    # committed set of this corner
    set corner $::env(SIGNOFF_CORNER)
    lassign [drift $parameters [read_parameter_set $committed $corner]] worst name
    puts [format "params_drift_pct = %.4f" $worst]
    puts "largest drift from model/kisteer_params.lib at $corner: $name,\
        derived [format %.6g [dict get $parameters $name]]"
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {model::main} message]} {
        puts stderr "model: $message"
        exit 1
    }
}
