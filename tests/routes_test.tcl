# ============================================================================
# routes_test.tcl          Tests of the route budgets
# ============================================================================

set project [file dirname $here]
set cases [file join $here cases]
source [file join $project tcl routes.tcl]

proc figure {lines name} {
    foreach line $lines {
        if {[regexp "^$name = (\\S+)$" $line -> value]} {
            return $value
        }
    }
    return ""
}

# ----------------------------------------------------------------------------
# Known netlist
# ----------------------------------------------------------------------------

set cells [routes::net_capacitance [splice::read_file [file join $cases routes_cells.spice]]]
set lines [routes::report $cells [splice::read_file [file join $cases routes.splice]]]

# ea_p: 10 + 1 (coupling) less 6 and 1 in the leaves
report routes_emitter_less_leaves [expr {[figure $lines emitter_route_ea_p_ff] == 4.0}] [figure $lines emitter_route_ea_p_ff]
report routes_emitter_coupling_both_ends [expr {[figure $lines emitter_route_eb_p_ff] == 3.0}] [figure $lines emitter_route_eb_p_ff]
report routes_emitter_worst [expr {[figure $lines emitter_route_max_ff] == 4.0}] [figure $lines emitter_route_max_ff]

# P against N: |4 - 4| and |3 - 2.5|; A against B: |4 - 3| and |4 - 2.5|
report routes_pn_worst_pair [expr {[figure $lines emitter_route_pn_ff] == 0.5}] [figure $lines emitter_route_pn_ff]
report routes_ab_worst_pair [expr {[figure $lines emitter_route_ab_ff] == 1.5}] [figure $lines emitter_route_ab_ff]

# SEL_A 20 against SEL_B 23 in the top, 5 of each route
report routes_steering_route [expr {[figure $lines steering_route_sel_a_ff] == 5.0 && [figure $lines steering_route_sel_b_ff] == 8.0}] "[figure $lines steering_route_sel_a_ff] [figure $lines steering_route_sel_b_ff]"
report routes_steering_difference [expr {[figure $lines steering_difference_ff] == 3.0}] [figure $lines steering_difference_ff]

# inductances from the table, the VB route's length from its rule
report routes_inductance [expr {[figure $lines route_rfin_p_ph] == 9.0 && [figure $lines route_vb_a_ph] == 12.0}] "[figure $lines route_rfin_p_ph] [figure $lines route_vb_a_ph]"
report routes_vb_length [expr {[figure $lines route_vb_a_um] == 12.0 && [figure $lines route_rfin_p_um] eq ""}] [figure $lines route_vb_a_um]

# ----------------------------------------------------------------------------
# Bad input
# ----------------------------------------------------------------------------

expect_error routes_missing_file {splice::read_file [file join $cases no_such_netlist.spice]} "*cannot read*"
set partial [dict remove $cells ctrl_driver]
expect_error routes_missing_leaf {routes::report $partial ""} "*no subcircuit ctrl_driver*"
expect_error routes_missing_net {routes::net $cells cb_pairs SEL_A} "*no capacitance on net SEL_A*"
expect_error routes_garbled_value {routes::net_capacitance ".subckt kisteer_active A\nC1 a b ten\n.ends"} "*not a number*"
expect_error routes_short_splice_line {routes::inductances "vb_a vb vb_a 12p"} "*short*"
expect_error routes_splice_without_ph {routes::inductances "vb_a vb vb_a 1n rppd(vb,x):1"} "*no inductance in pH*"
