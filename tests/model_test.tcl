# ============================================================================
# model_test.tcl           Tests of the model parameter rules
# ============================================================================

source [file join $here .. tcl model.tcl]

set scratch [file join $here .. build tests]
file mkdir $scratch

# Transimpedance of a resonance whose half bandwidth below and above the
# carrier are given, written as ngspice's wrdata does
proc write_network {path below above} {
    set handle [open $path w]
    puts $handle " frequency         transimpedance   "
    for {set k 0} {$k <= 400} {incr k} {
        set frequency [expr {4e9 + $k * 1e8}]
        set offset [expr {$frequency - 24.125e9}]
        set width [expr {$offset < 0 ? $below : $above}]
        puts $handle [format " %.10e  %.10e" $frequency [expr {46.0 / sqrt(1.0 + ($offset / $width) ** 2)}]]
    }
    close $handle
}

proc tau_of {width} {
    return [expr {1.0 / (2.0 * acos(-1.0) * $width)}]
}

# ----------------------------------------------------------------------------
# Network section
# ----------------------------------------------------------------------------

set path [file join $scratch network_symmetric.dat]
write_network $path 10e9 10e9
set tau [model::network_parameter $path]
report model_network_symmetric [expr {abs($tau / [tau_of 10e9] - 1) < 0.01}] "tau [format %.4g $tau] s"

foreach {name below above} {model_network_upper_narrow 18e9 7e9 model_network_lower_narrow 7e9 18e9} {
    set path [file join $scratch $name.dat]
    write_network $path $below $above
    set tau [model::network_parameter $path]
    report $name [expr {abs($tau / [tau_of 12.5e9] - 1) < 0.01}] "tau [format %.4g $tau] s"
}

# no edge below the carrier: that side counts to the sweep's start at 4 GHz
set path [file join $scratch network_one_sided.dat]
write_network $path 1e15 7e9
set tau [model::network_parameter $path]
report model_network_one_sided [expr {abs($tau / [tau_of [expr {(20.125e9 + 7e9) / 2}]] - 1) < 0.01}] "tau [format %.4g $tau] s"

set path [file join $scratch network_flat.dat]
write_network $path 1e15 1e15
expect_error model_network_no_edge {model::network_parameter $path} "*no -3 dB edge*"
expect_error model_network_garbled {model::network_parameter [file join $here cases network_garbled.dat]} "*unreadable line*"
expect_error model_network_header {model::network_parameter [file join $here cases network_header.dat]} "*not a transimpedance sweep*"
expect_error model_network_missing {model::network_parameter [file join $scratch no_such_network.dat]} "*no such file*"

# ----------------------------------------------------------------------------
# Core sections and delay chain
# ----------------------------------------------------------------------------

# median of three equal sections: 1 - exp(-x) (1 + x + x^2/2) = 0.5
set x $model::chain_median
set share [expr {1.0 - exp(-$x) * (1.0 + $x + $x * $x / 2.0)}]
report model_chain_median [expr {abs($share - 0.5) < 1e-4}] "share [format %.6f $share]"

foreach {name rises falls} {
    model_core_worst_last  {30e-12 36e-12} {38e-12 40e-12}
    model_core_worst_first {36e-12 30e-12} {40e-12 38e-12}
} {
    set figures {}
    foreach rise $rises fall $falls delay {60e-12 70e-12} release {30e-12 50e-12} {
        lappend figures [dict create rise $rise fall $fall delay $delay release $release]
    }
    set result [model::core_parameters $figures fast]
    set on [expr {36e-12 / log(9.0)}]
    set off [expr {40e-12 / log(9.0)}]
    set chain [expr {(60e-12 - log(2.0) * $on) / $model::chain_median}]
    set release [expr {(50e-12 - log(2.0) * $off) / $model::chain_median}]
    set ok [expr {abs([dict get $result tau_on_fast] / $on - 1) < 1e-6
                  && abs([dict get $result tau_off_fast] / $off - 1) < 1e-6
                  && abs([dict get $result tau_delay_fast] / $chain - 1) < 1e-6
                  && abs([dict get $result tau_release_fast] / $release - 1) < 1e-6}]
    report $name $ok "$result"
}

set figures [list [dict create rise 60e-12 fall 60e-12 delay 10e-12 release 40e-12] \
    [dict create rise 60e-12 fall 60e-12 delay 90e-12 release 40e-12]]
expect_error model_core_delay_too_short {model::core_parameters $figures eco} "*delay is shorter than its own section*"
set figures [list [dict create rise 20e-12 fall 60e-12 delay 40e-12 release 40e-12] \
    [dict create rise 20e-12 fall 60e-12 delay 40e-12 release 10e-12]]
expect_error model_core_release_too_short {model::core_parameters $figures eco} "*release is shorter than its own section*"
set figures [list [dict create rise 20e-12 fall 20e-12 delay 60e-12 release 60e-12]]
expect_error model_core_one_edge {model::core_parameters $figures fast} "*fewer than two edges*"

# ----------------------------------------------------------------------------
# Recovery section and delay advance
# ----------------------------------------------------------------------------

# Edges at 0.8 ns and every 500 ps after, port B first. Each selected node
# sits at 1.28 V and each let-go node comes back towards 1.53 V along
# ln(1 + t / tau) / n, at 25 mV per VT. The delays are those that a model
# with the given tau and advance gives.
proc write_recovery {tau advance release} {
    set tau_on 17e-12
    set first_delay 75e-12
    set selected 1.28
    set idle 1.53
    set thermal 0.025
    set excursion [expr {($idle - $selected) / $thermal}]
    set edges {}
    foreach k {0 1 2 3 4} {
        lappend edges [expr {0.8e-9 + $k * 500e-12}]
    }

    set figures {}
    foreach time $edges k {0 1 2 3 4} {
        set delay $first_delay
        if {$k > 0} {
            set span [expr {$time - [lindex $edges [expr {$k - 1}]] - $release}]
            for {set pass 0} {$pass < 50} {incr pass} {
                set shortfall [expr {1 - log(1 + ($span + $delay - log(2.0) * $tau_on) / $tau) / $excursion}]
                set delay [expr {$first_delay - $advance * $shortfall}]
            }
        }
        lappend figures [dict create time $time delay $delay release $release \
            selected [expr {$k % 2 == 0 ? "outb" : "outa"}]]
    }

    # port A is let go at even edges, port B at odd ones, and a selected
    # node starts to fall 30 ps after its edge
    set times {}
    set ea {}
    set eb {}
    for {set step 0} {$step <= 3500} {incr step} {
        set time [expr {$step * 1e-12}]
        lappend times $time
        foreach port {a b} {
            set level [expr {$port eq "a" ? $selected : $idle}]
            foreach edge $edges k {0 1 2 3 4} {
                if {$time < $edge} {
                    break
                }
                set let_go [expr {($port eq "a") == ($k % 2 == 0)}]
                if {!$let_go} {
                    if {$time >= $edge + 30e-12} {
                        set level $selected
                    }
                } elseif {$time < $edge + $release} {
                    set level $selected
                } else {
                    set share [expr {log(1 + ($time - $edge - $release) / $tau) / $excursion}]
                    set level [expr {$selected + ($idle - $selected) * min(1.0, $share)}]
                }
            }
            lappend e$port $level
        }
    }
    return [list $figures [dict create time $times ea $ea eb $eb] $tau_on $thermal $excursion]
}

foreach {name tau advance} {
    model_recovery_fast_like 1.4e-12 38e-12
    model_recovery_eco_like  4.0e-12 75e-12
} {
    lassign [write_recovery $tau $advance 60e-12] figures nodes tau_on thermal excursion
    set result [model::recovery_parameters $figures $nodes $tau_on $thermal fast]
    set ok [expr {abs([dict get $result tau_recovery_fast] / $tau - 1) < 0.005
                  && abs([dict get $result excursion_fast] / $excursion - 1) < 1e-6
                  && abs([dict get $result advance_fast] / $advance - 1) < 0.005}]
    report $name $ok $result
}

lassign [write_recovery 1.4e-12 38e-12 60e-12] figures nodes tau_on thermal
set flat [dict replace $nodes eb [dict get $nodes ea]]
expect_error model_recovery_no_excursion {model::recovery_parameters $figures $flat $tau_on $thermal eco} "*sits only*above the selected one*"
set swapped [dict replace $nodes ea [dict get $nodes eb] eb [dict get $nodes ea]]
expect_error model_recovery_nodes_swapped {model::recovery_parameters $figures $swapped $tau_on $thermal eco} "*sits only*above the selected one*"
set late {}
foreach entry $figures {
    lappend late [dict replace $entry delay [expr {[dict get $entry delay] + ([dict get $entry time] > 1e-9 ? 30e-12 : 0)}]]
}
expect_error model_recovery_late_train {model::recovery_parameters $late $nodes $tau_on $thermal eco} "*come later than the first edge*"
set recovered [dict replace $nodes ea [lrepeat [llength [dict get $nodes ea]] 1.28] eb [lrepeat [llength [dict get $nodes eb]] 1.53]]
expect_error model_recovery_not_partial {model::recovery_parameters $figures $recovered $tau_on $thermal eco} "*not partly recovered*"
expect_error model_recovery_one_edge {model::recovery_parameters [lrange $figures 0 0] $nodes $tau_on $thermal eco} "*fewer than two edges*"
expect_error model_recovery_garbled {model::node_record [file join $here cases nodes_garbled.dat]} "*is not a number*"
expect_error model_recovery_no_columns {model::node_record [file join $here cases no_outb.dat]} "*has no column*"

# ----------------------------------------------------------------------------
# Agreement at every edge
# ----------------------------------------------------------------------------

proc delays {values} {
    set figures {}
    foreach value $values {
        lappend figures [dict create delay $value rise $value]
    }
    return $figures
}

foreach {name model transistors expected} {
    model_delay_worst_middle_model_late  {70e-12 80e-12 90e-12} {72e-12 60e-12 91e-12} 20e-12
    model_delay_worst_middle_model_early {72e-12 60e-12 91e-12} {70e-12 80e-12 90e-12} 20e-12
    model_delay_worst_first              {95e-12 60e-12 60e-12} {70e-12 62e-12 57e-12} 25e-12
    model_delay_worst_last               {70e-12 62e-12 57e-12} {70e-12 60e-12 89e-12} 32e-12
} {
    set worst [model::worst_difference [delays $model] [delays $transistors] delay]
    report $name [expr {abs($worst - $expected) < 1e-15}] "[format %.4g $worst] s"
}
expect_error model_delay_edge_count {model::worst_difference [delays {70e-12 80e-12}] [delays {70e-12}] delay} "*gave 2 edges*1*"
expect_error model_delay_no_edge {model::worst_difference {} {} delay} "*no edge*"

lassign [model::worst_error_pct [delays {50e-12 54e-12}] [delays {48e-12 45e-12}] rise] model_worst transistor_worst error
report model_rise_error_worst_edges [expr {abs($error - 12.5) < 1e-9}] "[format %.4f $error] %"

# ----------------------------------------------------------------------------
# Parameter sets and their drift
# ----------------------------------------------------------------------------

proc typical_set {} {
    set set [dict create]
    set value 1.0
    foreach name $model::names {
        dict set set $name [expr {$value * 1e-12}]
        set value [expr {$value + 1}]
    }
    return [dict merge $set {gain_fast_db 2.0 gain_eco_db 0.05 iso_fast_db 44.0 iso_eco_db 43.5}]
}

set committed [typical_set]
set tau_moved [dict replace $committed tau_on_fast [expr {[dict get $committed tau_on_fast] * 1.10}]]
set gain_moved [dict replace $committed gain_eco_db 1.05]
set both_moved [dict replace $tau_moved gain_eco_db 1.05]

lassign [model::drift $tau_moved $committed] worst name
report model_drift_tau [expr {abs($worst - 10.0) < 1e-6 && $name eq "tau_on_fast"}] "$worst % at $name"
lassign [model::drift $committed $tau_moved] worst name
report model_drift_tau_reversed [expr {abs($worst - 100.0 * (1 - 1 / 1.1)) < 1e-6 && $name eq "tau_on_fast"}] "$worst % at $name"
lassign [model::drift $both_moved $committed] worst name
set expected [expr {100.0 * (pow(10, 1.0 / 20) - 1)}]
report model_drift_gain_over_tau [expr {abs($worst - $expected) < 1e-6 && $name eq "gain_eco_db"}] "$worst % at $name"
lassign [model::drift $committed $committed] worst name
report model_drift_none [expr {$worst == 0.0}] "$worst % at $name"
expect_error model_drift_missing_name {model::drift [dict remove $committed idd_pd] $committed} "*derived set lacks idd_pd*"
expect_error model_drift_zero {model::drift $committed [dict replace $committed advance_fast 0]} "*committed advance_fast is zero*"

set path [file join $scratch params_two.lib]
model::write_parameter_set $path [dict create tt $committed slow_hot $both_moved] "tests/model_test.tcl"
set read_tt [model::read_parameter_set $path tt]
set read_hot [model::read_parameter_set $path slow_hot]
lassign [model::drift $read_hot $read_tt] worst name
report model_params_round_trip [expr {[lindex [model::drift $read_tt $committed] 0] < 1e-4 && $name eq "gain_eco_db"}] "$worst % at $name"
expect_error model_params_no_corner {model::read_parameter_set $path fast_cold} "*no parameter set at corner fast_cold*"
expect_error model_params_missing {model::read_parameter_set [file join $scratch no_such_params.lib] tt} "*no parameter set in*"
expect_error model_params_garbled {model::read_parameter_set [file join $here cases params_garbled.lib] tt} "*unreadable line*"
expect_error model_params_short {model::read_parameter_set [file join $here cases params_short.lib] tt} "*lacks*"
expect_error model_params_nan {model::read_parameter_set [file join $here cases params_nan.lib] tt} "*not a number*"
expect_error model_params_incomplete_write {model::write_parameter_set [file join $scratch params_bad.lib] \
    [dict create tt [dict remove $committed idd_pd]] "tests/model_test.tcl"} "*lacks idd_pd*"

# ----------------------------------------------------------------------------
# Committed set in a parent deck
# ----------------------------------------------------------------------------

# Every corner of the specification has a whole section.
set committed_path [file join $here .. model kisteer_params.lib]
foreach corner {tt slow_cold slow_hot fast_cold fast_hot} {
    set ok [expr {![catch {model::read_parameter_set $committed_path $corner} message]}]
    report model_params_committed_$corner $ok [expr {$ok ? "whole" : $message}]
}

# The model runs from its typical set alone and draws that set's current
# in every state.
set osdi [file join $here .. build model kisteer.osdi]
set states {idd_fast_a idd_fast_b idd_eco_a idd_eco_b idd_pd}
if {![file readable $osdi]} {
    report model_parent_deck 0 "no $osdi: run make model first"
} elseif {[catch {exec sh -c "cd '[file join $here cases]' && ngspice -b model_parent.sp 2>&1"} log]} {
    report model_parent_deck 0 "ngspice failed: [lindex [split $log \n] end]"
} else {
    set typical [model::read_parameter_set $committed_path tt]
    set values [dict create]
    foreach name [concat $states {peak_a_before peak_b_before peak_b_after}] {
        if {[regexp -line "^$name\\s*=\\s*(\\S+)" $log -> value] && [string is double -strict $value]} {
            dict set values $name $value
        }
    }
    if {[dict size $values] != 8 || [regexp -nocase -line {^\s*error} $log]} {
        report model_parent_deck 0 "unread output: [string range $log end-300 end]"
    } else {
        set shares {}
        foreach name $states {
            lappend shares [expr {-[dict get $values $name] / [dict get $typical $name]}]
        }
        set contrast [expr {20 * log10([dict get $values peak_b_after] / [dict get $values peak_b_before])}]
        set switched [expr {abs([dict get $values peak_b_after] / [dict get $values peak_a_before] - 1) < 0.05}]
        set ok [expr {$contrast > 30 && $switched}]
        foreach share $shares {
            set ok [expr {$ok && abs($share - 1) < 0.01}]
        }
        report model_parent_deck $ok [format "supply [join [lrepeat 5 %.4f] {, }] of the set, contrast %.1f dB" {*}$shares $contrast]
    }
}
