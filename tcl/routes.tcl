# ============================================================================
# routes.tcl               Route budgets of the drawn top cell
# ============================================================================
# tclsh tcl/routes.tcl NETLIST SPLICE_TABLE
#
# NETLIST holds the extracted kisteer_active and its leaves. A route's
# capacitance is what the net carries in the top cell less what the same
# net carries inside each leaf it joins, so it counts the route and the
# coupling that placing the leaves side by side adds. The inductances are
# the estimates of the splice table.

source [file join [file dirname [info script]] splice.tcl]

namespace eval routes {}

# Nets of the top cell and the leaf ports they join
set routes::joins {
    ea_p  {cb_pairs EA_P steer_quad EA_P}
    ea_n  {cb_pairs EA_N steer_quad EA_N}
    eb_p  {cb_pairs EB_P steer_quad EB_P}
    eb_n  {cb_pairs EB_N steer_quad EB_N}
    sel_a {ctrl_driver SEL_A steer_quad SEL_A}
    sel_b {ctrl_driver SEL_B steer_quad SEL_B}
}

# ----------------------------------------------------------------------------
# Reading
# ----------------------------------------------------------------------------

proc routes::farads {text} {
    set scale {"" 1 f 1e-15 p 1e-12 n 1e-9 u 1e-6 m 1e-3 a 1e-18}
    if {![regexp -nocase {^([-+]?[0-9]*\.?[0-9]+(?:e[-+]?[0-9]+)?)([fpnuma]?)f?$} $text -> number suffix]} {
        error "capacitance '$text' is not a number"
    }
    return [expr {$number * [dict get $scale [string tolower $suffix]]}]
}

# Total capacitance of each net, by subcircuit: {cell {net farads ...} ...}
proc routes::net_capacitance {text} {
    set cells {}
    set cell ""
    foreach line [split $text "\n"] {
        set words [regexp -all -inline {\S+} $line]
        set first [string tolower [lindex $words 0]]
        if {$first eq ".subckt"} {
            set cell [lindex $words 1]
            dict set cells $cell {}
        } elseif {$first eq ".ends"} {
            set cell ""
        } elseif {$cell ne "" && [string match {c*} $first] && [llength $words] >= 4} {
            set value [farads [lindex $words 3]]
            foreach net [lrange $words 1 2] {
                dict set cells $cell [string tolower $net] [expr {[total $cells $cell $net] + $value}]
            }
        }
    }
    return $cells
}

proc routes::total {cells cell net} {
    set net [string tolower $net]
    if {[dict exists $cells $cell $net]} {
        return [dict get $cells $cell $net]
    }
    return 0.0
}

proc routes::net {cells cell net} {
    if {![dict exists $cells $cell]} {
        error "the netlist holds no subcircuit $cell"
    }
    if {![dict exists $cells $cell [string tolower $net]]} {
        error "$cell has no capacitance on net $net"
    }
    return [dict get $cells $cell [string tolower $net]]
}

# ----------------------------------------------------------------------------
# Figures
# ----------------------------------------------------------------------------

proc routes::capacitances {cells} {
    variable joins
    set result {}
    dict for {net leaves} $joins {
        set route [net $cells kisteer_active $net]
        foreach {cell port} $leaves {
            set route [expr {$route - [net $cells $cell $port]}]
        }
        dict set result $net [expr {$route * 1e15}]
        dict set result $net\_whole [expr {[net $cells kisteer_active $net] * 1e15}]
    }
    return $result
}

proc routes::inductances {table} {
    set result {}
    foreach line [split $table "\n"] {
        set words [regexp -all -inline {\S+} $line]
        if {[llength $words] == 0 || [string match "#*" [lindex $words 0]]} {
            continue
        }
        if {[llength $words] < 5} {
            error "splice line '$line' is short"
        }
        if {![regexp -nocase {^([0-9]*\.?[0-9]+)p$} [lindex $words 3] -> picohenry]} {
            error "splice line '$line' gives no inductance in pH"
        }
        dict set result [lindex $words 0] $picohenry
    }
    return $result
}

proc routes::report {cells table} {
    set route [capacitances $cells]
    set lines {}
    foreach net {ea_p ea_n eb_p eb_n} {
        lappend lines [format "emitter_route_%s_ff = %.3f" $net [dict get $route $net]]
    }
    set pn [expr {max(abs([dict get $route ea_p] - [dict get $route ea_n]), abs([dict get $route eb_p] - [dict get $route eb_n]))}]
    set ab [expr {max(abs([dict get $route ea_p] - [dict get $route eb_p]), abs([dict get $route ea_n] - [dict get $route eb_n]))}]
    set worst [expr {max([dict get $route ea_p], [dict get $route ea_n], [dict get $route eb_p], [dict get $route eb_n])}]
    lappend lines [format "emitter_route_max_ff = %.3f" $worst]
    lappend lines [format "emitter_route_pn_ff = %.3f" $pn]
    lappend lines [format "emitter_route_ab_ff = %.3f" $ab]
    foreach net {sel_a sel_b} {
        lappend lines [format "steering_route_%s_ff = %.3f" $net [dict get $route $net]]
        lappend lines [format "steering_whole_%s_ff = %.3f" $net [dict get $route $net\_whole]]
    }
    lappend lines [format "steering_difference_ff = %.3f" [expr {abs([dict get $route sel_a_whole] - [dict get $route sel_b_whole])}]]
    # The VB route is estimated at 1 nH/mm, so its length in um is its
    # inductance in pH.
    dict for {name picohenry} [inductances $table] {
        lappend lines [format "route_%s_ph = %.1f" $name $picohenry]
        if {[string match vb* $name]} {
            lappend lines [format "route_%s_um = %.1f" $name $picohenry]
        }
    }
    return $lines
}

if {[info exists argv0] && [file tail $argv0] eq "routes.tcl"} {
    if {[llength $argv] != 2} {
        puts stderr "usage: tclsh tcl/routes.tcl NETLIST SPLICE_TABLE"
        exit 2
    }
    if {[catch {
        set cells [routes::net_capacitance [splice::read_file [lindex $argv 0]]]
        set lines [routes::report $cells [splice::read_file [lindex $argv 1]]]
    } message]} {
        puts stderr "routes: $message"
        exit 1
    }
    puts [join $lines "\n"]
}
