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
    report $name [expr {abs($tau / [tau_of 7e9] - 1) < 0.01}] "tau [format %.4g $tau] s"
}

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
