# ============================================================================
# fingers_test.tcl         Tests of the finger merge
# ============================================================================

set project [file dirname $here]
set cases [file join $here cases]
source [file join $project tcl fingers.tcl]

proc line_of {text name} {
    foreach line [split $text "\n"] {
        if {[lindex [regexp -all -inline {\S+} $line] 0] eq $name} {
            return $line
        }
    }
    return ""
}

proc parameter {line key} {
    if {[regexp "(?:^| )$key=(\\S+)" $line -> value]} {
        return $value
    }
    return ""
}

set handle [open [file join $cases fingers.spice] r]
set text [fingers::merge [read $handle]]
close $handle

# X1 and X2 are one device; X2 runs the other way, so its drain area is X1's
# source area: ad = 1 + 0, as = 2 + 4
set joined [line_of $text X1]
report fingers_joined [expr {[line_of $text X2] eq "" && [parameter $joined ng] == 2 && [parameter $joined w] == 1.2e-05}] $joined
report fingers_reversed_areas [expr {abs([parameter $joined ad] - 1e-12) < 1e-18 && abs([parameter $joined as] - 6e-12) < 1e-18}] \
    "ad [parameter $joined ad], as [parameter $joined as]"
report fingers_reversed_perimeters [expr {abs([parameter $joined pd] - 3e-6) < 1e-12 && abs([parameter $joined ps] - 12e-6) < 1e-12}] \
    "pd [parameter $joined pd], ps [parameter $joined ps]"
report fingers_keeps_place [expr {[lsearch [split $text "\n"] $joined] < [lsearch -glob [split $text "\n"] "C1 *"]}] "X1 before C1"

# other gate, other length, a multiplier and a non-MOS device stay apart
report fingers_other_gate [expr {[line_of $text X4] ne "" && [parameter [line_of $text X3] ng] eq ""}] [line_of $text X3]
report fingers_other_length [expr {[line_of $text X5] ne ""}] [line_of $text X5]
report fingers_multiplier_apart [expr {[parameter [line_of $text X6] m] eq "2"}] [line_of $text X6]
report fingers_other_elements [expr {[line_of $text X7] eq "X7 a b c GND npn13g2 nx=4" && [line_of $text C1] eq "C1 a GND 1f"}] [line_of $text X7]

# bad input
expect_error fingers_garbled_number {fingers::merge "X1 a g b GND sg13_hv_nmos w=six l=1u\nX2 a g b GND sg13_hv_nmos w=1u l=1u"} "*not a number*"
expect_error fingers_no_width {fingers::merge "X1 a g b GND sg13_hv_nmos l=1u"} "*has no w*"
expect_error fingers_stray_word {fingers::merge "X1 a g b GND sg13_hv_nmos w=1u l=1u junk"} "*no parameter*"
