# ============================================================================
# model.tcl                Model parameters from block runs, and agreement
# ============================================================================

source [file join [file dirname [file normalize [info script]]] envelope.tcl]

namespace eval model {
    variable root [pwd]
    variable benches [file join [pwd] benches]
    variable ln9 [expr {log(9.0)}]
    variable ln2 [expr {log(2.0)}]

    # median of the sum of three equal first-order sections, in units of
    # one section's time constant
    variable chain_median 2.67406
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
    set status [catch {exec sh -c "cd '$directory' && ngspice -b '$deck' 2>&1"} log]
    set handle [open [file join $directory $name.log] w]
    puts $handle $log
    close $handle
    if {$status} {
        error "ngspice failed on $name (see $name.log)"
    }
    foreach line [split $log "\n"] {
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

# Envelope section of the output network, from the narrower -3 dB half
# bandwidth of its transimpedance about the carrier.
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
    foreach direction {-1 1} {
        for {set k $centre} {$k >= 0 && $k < [llength $values]} {incr k $direction} {
            set value [lindex $values $k]
            if {$value < $level} {
                set previous [expr {$k - $direction}]
                set share [expr {([lindex $values $previous] - $level) / ([lindex $values $previous] - $value)}]
                set edge [expr {[lindex $frequencies $previous] + $share * ([lindex $frequencies $k] - [lindex $frequencies $previous])}]
                lappend widths [expr {abs($edge - $carrier)}]
                break
            }
        }
    }
    if {[llength $widths] == 0} {
        error "the output network has no -3 dB edge in the sweep"
    }
    set width [tcl::mathfunc::min {*}$widths]
    return [expr {1.0 / (2 * acos(-1) * $width)}]
}

# ----------------------------------------------------------------------------
# Agreement
# ----------------------------------------------------------------------------

# Selected envelope of port A in the static state before the first edge.
proc model::static_level {waves} {
    set start [dict get $waves start]
    set step  [dict get $waves step]
    set first [lindex [dict get $waves edges] 0 0]
    return [envelope::mean_between [dict get $waves outa] $start $step [expr {$first - 250e-12}] [expr {$first - 50e-12}]]
}

proc model::main {} {
    set parameters [dict create]

    # block runs of the core
    foreach mode {fast eco} economy {0 1} {
        run core_$mode model_core.sp [list economy $economy] {core.dat}
        file rename -force [file join $::env(SIGNOFF_DIR) core.dat] [file join $::env(SIGNOFF_DIR) core_$mode.dat]
        lassign [edges [file join $::env(SIGNOFF_DIR) core_$mode.dat]] waves figures
        set parameters [dict merge $parameters [core_parameters $figures $mode]]
    }
    run network model_network.sp {} {network.dat}
    dict set parameters tau_network [network_parameter [file join $::env(SIGNOFF_DIR) network.dat]]
    set log [run gain model_gain.sp {} {}]
    foreach name {gain_fast_db gain_eco_db iso_fast_db iso_eco_db idd_fast idd_eco} {
        dict set parameters $name [printed $log $name]
    }

    # parameter table of this corner
    set handle [open [file join $::env(SIGNOFF_DIR) model_parameters.spice] w]
    puts $handle "* kisteer model parameters at corner $::env(SIGNOFF_CORNER), written by tcl/model.tcl"
    dict for {name value} $parameters {
        puts $handle [format ".param %-15s = %.6g" $name $value]
    }
    close $handle

    # the model and the extracted transistors under one stimulus
    run model model_rise.sp $parameters {model_edges.dat}
    run transistors rise_fast.sp {} {edges.dat}
    lassign [edges [file join $::env(SIGNOFF_DIR) model_edges.dat]] model_waves model_figures
    lassign [edges [file join $::env(SIGNOFF_DIR) edges.dat]] transistor_waves transistor_figures
    if {[llength $model_figures] != [llength $transistor_figures]} {
        error "the model gave [llength $model_figures] edges and the transistors [llength $transistor_figures]"
    }

    foreach key {rise fall} {
        set model_worst [tcl::mathfunc::max {*}[column $model_figures $key]]
        set transistor_worst [tcl::mathfunc::max {*}[column $transistor_figures $key]]
        puts [format "model_%s_ps = %.3f" $key [expr {$model_worst * 1e12}]]
        puts [format "transistor_%s_ps = %.3f" $key [expr {$transistor_worst * 1e12}]]
        puts [format "%s_error_pct = %.3f" $key [expr {100.0 * abs($model_worst - $transistor_worst) / $transistor_worst}]]
    }
    foreach key {delay release} {
        set worst 0.0
        foreach model_value [column $model_figures $key] transistor_value [column $transistor_figures $key] {
            set worst [expr {max($worst, abs($model_value - $transistor_value))}]
        }
        puts [format "%s_error_ps = %.3f" $key [expr {$worst * 1e12}]]
    }
    set first [expr {[dict get [lindex $model_figures 0] delay] - [dict get [lindex $transistor_figures 0] delay]}]
    puts [format "first_delay_error_ps = %.3f" [expr {abs($first) * 1e12}]]
    set ratio [expr {[static_level $model_waves] / [static_level $transistor_waves]}]
    puts [format "gain_error_db = %.3f" [expr {abs(20 * log10($ratio))}]]
    dict for {name value} $parameters {
        if {[string match tau_* $name]} {
            puts [format "%s_ps = %.3f" $name [expr {$value * 1e12}]]
        }
    }
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {model::main} message]} {
        puts stderr "model: $message"
        exit 1
    }
}
