# ============================================================================
# spectra_test.tcl         Tests of the pulse-train spectrum measurement
# ============================================================================

source [file join $here .. tcl spectra.tcl]

set scratch [file join $here .. build tests spectra]
file mkdir $scratch

set pi [expr {acos(-1.0)}]

# ----------------------------------------------------------------------------
# Synthetic pulse trains
# ----------------------------------------------------------------------------

proc sinc {x} {
    global pi
    if {$x == 0} {
        return 1.0
    }
    return [expr {sin($pi * $x) / ($pi * $x)}]
}

# Spectrum of a carrier of unit amplitude gated by a trapezoidal pulse
# train, written as ngspice writes it after fft. The gate is 'width' wide
# at half height with ramps of 'ramp' from 0 to 100 percent, and the
# selected port leaks 'leak' of the carrier while deselected. The idle
# port carries the carrier between pulses.
proc write_train {path prf width ramp leak} {
    set carrier 24.125e9
    set step 2.5e6
    set duty [expr {$width * $prf}]
    set spacing [expr {int(round($prf / $step))}]
    set centre [expr {int(round(($carrier - 14e9) / $step))}]
    set handle [open $path w]
    puts $handle " frequency         selected          idle"
    for {set index 0} {$index <= 8000} {incr index} {
        set offset [expr {$index - $centre}]
        if {$offset % $spacing == 0} {
            set k [expr {$offset / $spacing}]
            set shape [expr {$duty * [sinc [expr {$k * $duty}]] * [sinc [expr {$k * $prf * $ramp}]]}]
            if {$k == 0} {
                set selected [expr {$shape + $leak * (1.0 - $duty)}]
                set idle [expr {1.0 - $duty + $leak * $duty}]
            } else {
                set selected [expr {abs($shape * (1.0 - $leak))}]
                set idle [expr {abs($shape * (1.0 - $leak))}]
            }
        } else {
            set selected 1e-12
            set idle 1e-12
        }
        puts $handle [format " %.10e  %.10e  %.10e" [expr {14e9 + $index * $step}] $selected $idle]
    }
    close $handle
}

proc within {value expected tolerance} {
    return [expr {abs($value - $expected) <= $tolerance}]
}

proc measured {path} {
    return [spectra::measure [spectra::read_table $path]]
}

# ----------------------------------------------------------------------------
# Rectangles
# ----------------------------------------------------------------------------

# 500 ps at 20 MHz, the fast-mode case
set path [file join $scratch rectangle_fast.dat]
write_train $path 20e6 500e-12 0 0
set figures [measured $path]
report spectra_rectangle_spacing [within [dict get $figures spacing] 20e6 1e3] \
    "read [format %.4f [expr {[dict get $figures spacing] / 1e6}]] MHz"
report spectra_rectangle_lobe [within [dict get $figures lobe] 4e9 40e6] \
    "read [format %.4f [expr {[dict get $figures lobe] / 1e9}]] GHz"
report spectra_rectangle_sidelobe [within [dict get $figures sidelobe_db] -13.26 0.2] \
    "read [format %.2f [dict get $figures sidelobe_db]] dB"
report spectra_rectangle_carrier [within [dict get $figures carrier_db] 0 0.1] \
    "read [format %.2f [dict get $figures carrier_db]] dB"
set expected [expr {20 * log10(0.99 / 0.01)}]
report spectra_rectangle_idle [within [dict get $figures idle_db] $expected 0.1] \
    "read [format %.2f [dict get $figures idle_db]] dB, [format %.2f $expected] expected"

# 1 ns at 10 MHz, twice as wide at half the rate, so a factor of 2 in
# either is caught
set path [file join $scratch rectangle_economy.dat]
write_train $path 10e6 1e-9 0 0
set figures [measured $path]
report spectra_wide_spacing [within [dict get $figures spacing] 10e6 1e3] \
    "read [format %.4f [expr {[dict get $figures spacing] / 1e6}]] MHz"
report spectra_wide_lobe [within [dict get $figures lobe] 2e9 20e6] \
    "read [format %.4f [expr {[dict get $figures lobe] / 1e9}]] GHz"
report spectra_wide_sidelobe [within [dict get $figures sidelobe_db] -13.26 0.2] \
    "read [format %.2f [dict get $figures sidelobe_db]] dB"

# 510 ps at 50 MHz puts each null between two lines
set path [file join $scratch rectangle_between.dat]
write_train $path 50e6 510e-12 0 0
set figures [measured $path]
set expected [expr {2.0 / 510e-12}]
report spectra_null_between_lines [within [dict get $figures lobe] $expected [expr {0.01 * $expected}]] \
    "read [format %.4f [expr {[dict get $figures lobe] / 1e9}]] GHz, [format %.4f [expr {$expected / 1e9}]] expected"
report spectra_null_between_spacing [within [dict get $figures spacing] 50e6 1e3] \
    "read [format %.4f [expr {[dict get $figures spacing] / 1e6}]] MHz"

# ----------------------------------------------------------------------------
# Edges and leakage
# ----------------------------------------------------------------------------

# 100 ps ramps on 500 ps keep the nulls and lower the first sidelobe
set path [file join $scratch trapezoid.dat]
write_train $path 20e6 500e-12 100e-12 0
set figures [measured $path]
set highest 0.0
for {set x 1.0} {$x <= 2.0} {set x [expr {$x + 1e-4}]} {
    set highest [expr {max($highest, abs([sinc $x] * [sinc [expr {$x * 0.2}]]))}]
}
set expected [expr {20 * log10($highest)}]
report spectra_trapezoid_sidelobe [within [dict get $figures sidelobe_db] $expected 0.2] \
    "read [format %.2f [dict get $figures sidelobe_db]] dB, [format %.2f $expected] expected"
report spectra_trapezoid_lobe [within [dict get $figures lobe] 4e9 40e6] \
    "read [format %.4f [expr {[dict get $figures lobe] / 1e9}]] GHz"

# A leakage equal to the duty cycle doubles the selected carrier line
set path [file join $scratch leakage.dat]
write_train $path 20e6 500e-12 0 0.01
set figures [measured $path]
set expected [expr {20 * log10((0.01 + 0.01 * 0.99) / (0.01 * 0.99))}]
report spectra_leakage_carrier [within [dict get $figures carrier_db] $expected 0.1] \
    "read [format %.2f [dict get $figures carrier_db]] dB, [format %.2f $expected] expected"
set expected [expr {20 * log10((0.99 + 0.01 * 0.01) / (0.01 + 0.01 * 0.99))}]
report spectra_leakage_idle [within [dict get $figures idle_db] $expected 0.1] \
    "read [format %.2f [dict get $figures idle_db]] dB, [format %.2f $expected] expected"

# ----------------------------------------------------------------------------
# Plot table
# ----------------------------------------------------------------------------

set path [file join $scratch rectangle_fast.dat]
set table [spectra::read_table $path]
set figures [spectra::measure $table]
set plot [file join $scratch plot.dat]
spectra::write_plot $table [dict get $figures reference] $plot
set handle [open $plot r]
set lines [split [string trim [read $handle]] "\n"]
close $handle
report spectra_plot_header [expr {[lindex $lines 0] eq "frequency selected_db idle_db"}] \
    "header '[lindex $lines 0]'"
report spectra_plot_points [expr {[llength $lines] >= 1900 && [llength $lines] <= 2100}] \
    "[expr {[llength $lines] - 1}] points"
set carrier_row {}
foreach line [lrange $lines 1 end] {
    if {abs([lindex $line 0] - 24.125e9) < 1e3} {
        set carrier_row $line
    }
}
report spectra_plot_carrier [expr {[llength $carrier_row] == 3 && [within [lindex $carrier_row 1] 0 0.01]}] \
    "carrier row '$carrier_row'"

# ----------------------------------------------------------------------------
# Bad input
# ----------------------------------------------------------------------------

expect_error spectra_missing_file {measured [file join $scratch absent.dat]} "*no spectrum*"
expect_error spectra_garbled {measured [file join $here cases spectrum_garbled.dat]} "*unreadable line*"
expect_error spectra_short_row {measured [file join $here cases spectrum_short_row.dat]} "*unreadable line*"
expect_error spectra_wrong_header {measured [file join $here cases spectrum_header.dat]} "*not a spectrum table*"

# A flat spectrum has no lines to measure
set path [file join $scratch flat.dat]
set handle [open $path w]
puts $handle "frequency selected idle"
for {set index 0} {$index <= 8000} {incr index} {
    puts $handle [format "%.10e 1e-6 1e-6" [expr {14e9 + $index * 2.5e6}]]
}
close $handle
expect_error spectra_flat {measured $path} "*lines found*"
