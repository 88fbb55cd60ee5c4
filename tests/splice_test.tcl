# ============================================================================
# splice_test.tcl          Tests of the inductance splice
# ============================================================================

set project [file dirname $here]
set cases [file join $here cases]
source [file join $project tcl splice.tcl]

# Element of a spliced netlist by name, as its words
proc element {text name} {
    foreach line [split $text "\n"] {
        set words [regexp -all -inline {\S+} $line]
        if {[string equal -nocase [lindex $words 0] $name]} {
            return $words
        }
    }
    return {}
}

# ----------------------------------------------------------------------------
# Known netlist
# ----------------------------------------------------------------------------

set text [splice::apply [file join $cases splice_pairs.table] [file join $cases splice_pairs.spice]]

set words [element $text XQAP]
report splice_moves_named_terminal [expr {[lrange $words 1 4] eq {CA_P base_a_p EA_P GND}}] $words
report splice_joins_continuation [expr {[lrange $words 5 end] eq {npn13g2 nx=4}}] [lrange $words 5 end]
set words [element $text XQAN]
report splice_second_device [expr {[lindex $words 2] eq "base_a_n"}] $words
set words [element $text X3]
report splice_selects_by_model_and_nets [expr {[lrange $words 1 2] eq {base_a bypass_gnd}}] $words
set words [element $text X4]
report splice_leaves_other_devices [expr {[lrange $words 1 3] eq {VB base_a GND}}] $words
set words [element $text Cw0]
report splice_leaves_coupling [expr {[lrange $words 1 3] eq {CA_P base_a 2.517e-16}}] $words

set words [element $text L_strap_p]
report splice_inductor_p [expr {$words eq {L_strap_p base_a base_a_p 8.1p}}] $words
set words [element $text L_strap_n]
report splice_inductor_n [expr {$words eq {L_strap_n base_a base_a_n 12p}}] $words
set words [element $text L_return]
report splice_inductor_return [expr {$words eq {L_return GND bypass_gnd 4.6p}}] $words

set ends [lsearch -regexp [split $text "\n"] {^\.ends}]
set last [lsearch -regexp [split $text "\n"] {^L_return }]
report splice_inductors_inside [expr {$last >= 0 && $last == $ends - 1}] "L_return at line $last, .ends at $ends"

report splice_value_suffix [expr {abs([splice::value 8.1p] - 8.1e-12) < 1e-18 && abs([splice::value 0.3n] - 3e-10) < 1e-16}] \
    "[splice::value 8.1p] [splice::value 0.3n]"

# Mirror images: after the first is moved, the second is the only match
set text [splice::apply [file join $cases splice_mirror.table] [file join $cases splice_mirror.spice]]
set first [element $text X1]
set second [element $text X2]
report splice_mirror_images [expr {[lindex $first 1] eq "base_a_p" && [lindex $second 1] eq "base_a_n"}] \
    "[lrange $first 0 2], [lrange $second 0 2]"

# A net that Magic names by its place is passed over by *
set text [splice::apply [file join $cases splice_wildcard.table] [file join $cases splice_wildcard.spice]]
set damping [element $text X7]
set bias [element $text X8]
report splice_wildcard_net [expr {[lrange $damping 1 2] eq {net_n32_1_n22_15 base_b_p} && [lindex $bias 1] eq "base_b"}] \
    "[lrange $damping 0 2], [lrange $bias 0 2]"
report splice_wildcard_needs_node [expr {![splice::nodes_match {a} {* b}] && [splice::nodes_match {a b c} {* b}]}] "node counts"

# ----------------------------------------------------------------------------
# Inputs that must fail
# ----------------------------------------------------------------------------

set netlist [file join $cases splice_pairs.spice]
expect_error splice_missing_net_fails {
    splice::apply [file join $cases splice_missing_net.table] $netlist
} "*no net base_c*"
expect_error splice_missing_device_fails {
    splice::apply [file join $cases splice_missing_device.table] $netlist
} "*no device XQCP*"
expect_error splice_wrong_net_fails {
    splice::apply [file join $cases splice_wrong_net.table] $netlist
} "*terminal 1 of XQAP is on CA_P, not base_a*"
expect_error splice_garbled_netlist_fails {
    splice::apply [file join $cases splice_pairs.table] [file join $cases splice_garbled.spice]
} "*splice_garbled.spice:4:*"
expect_error splice_garbled_table_fails {
    splice::apply [file join $cases splice_garbled.table] $netlist
} "*splice_garbled.table:2:*"
expect_error splice_missing_file_fails {
    splice::apply [file join $cases splice_pairs.table] [file join $cases no_such.spice]
} "*cannot read*"
expect_error splice_ambiguous_device_fails {
    splice::apply [file join $cases splice_ambiguous.table] [file join $cases splice_mirror.spice]
} "*matches 2 instances*"
expect_error splice_negative_inductance_fails {
    splice::value -8p
} "*not a number*"

# The command leaves no netlist behind when it fails
set output [file join $project build tests splice cb_pairs.spice]
file delete -force [file dirname $output]
set status [catch {exec tclsh [file join $project tcl splice.tcl] [file join $cases splice_missing_device.table] \
    $netlist $output 2>@1} message]
report splice_command_fails [expr {$status != 0 && ![file exists $output]}] [lindex [split $message "\n"] 0]
set status [catch {exec tclsh [file join $project tcl splice.tcl] [file join $cases splice_pairs.table] \
    $netlist $output 2>@1} message]
report splice_command_writes [expr {$status == 0 && [file exists $output]}] "exit status $status"
