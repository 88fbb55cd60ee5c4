# ============================================================================
# splice.tcl               Estimated inductances into an extracted netlist
# ============================================================================

# tclsh tcl/splice.tcl TABLE EXTRACTED SPLICED
#
# Each line of the table is
#   NAME  NET  NEW_NET  INDUCTANCE  DEVICE:TERMINAL ...
# and moves the listed terminals from NET to NEW_NET, then joins the two
# nets by an inductor named L_NAME. A device is an instance name (XQAP) or,
# for the passives that Magic numbers, MODEL(NET,NET,...) matching exactly
# one instance by its model and leading nodes (* for any net, where Magic
# names a net only by its place), or MODEL(NET,...)#K for the Kth of
# several such instances in the netlist's order, where they are
# mirror images and either may take either side. Lines apply in order, so
# a later line may split a net that an earlier one made.

namespace eval splice {}

# ----------------------------------------------------------------------------
# Reading
# ----------------------------------------------------------------------------

proc splice::read_file {path} {
    if {![file readable $path]} {
        error "cannot read $path"
    }
    set handle [open $path r]
    set text [read $handle]
    close $handle
    return $text
}

# Logical lines with continuations joined, each as {first_line text}
proc splice::logical_lines {text} {
    set lines {}
    set number 0
    foreach raw [split $text "\n"] {
        incr number
        set line [string trimright $raw "\r"]
        if {[string match "+*" $line] && [llength $lines] > 0} {
            lset lines end 1 "[lindex $lines end 1] [string range $line 1 end]"
        } else {
            lappend lines [list $number $line]
        }
    }
    return $lines
}

proc splice::value {text} {
    set scale {f 1e-15 p 1e-12 n 1e-9 u 1e-6 m 1e-3}
    if {![regexp -nocase {^([0-9]*\.?[0-9]+(?:e[-+]?[0-9]+)?)([fpnum]?)h?$} $text -> number suffix]} {
        error "inductance '$text' is not a number"
    }
    set result [expr {$number * [dict get [dict merge {"" 1} $scale] [string tolower $suffix]]}]
    if {$result <= 0} {
        error "inductance '$text' is not positive"
    }
    return $result
}

proc splice::read_table {path} {
    set entries {}
    foreach item [logical_lines [read_file $path]] {
        lassign $item number line
        set line [string trim $line]
        if {$line eq "" || [string match "#*" $line]} {
            continue
        }
        if {[catch {llength $line} count] || $count < 5} {
            error "$path:$number: expected NAME NET NEW_NET INDUCTANCE DEVICE:TERMINAL ..."
        }
        lassign $line name net new inductance
        set henries [value $inductance]
        set moves {}
        foreach move [lrange $line 4 end] {
            if {![regexp {^(.+):([0-9]+)$} $move -> device terminal] || $terminal < 1} {
                error "$path:$number: '$move' is not DEVICE:TERMINAL"
            }
            lappend moves [list $device $terminal]
        }
        lappend entries [dict create name $name net $net new $new inductance $inductance \
            henries $henries moves $moves]
    }
    if {[llength $entries] == 0} {
        error "$path holds no splice"
    }
    return $entries
}

# ----------------------------------------------------------------------------
# Netlist
# ----------------------------------------------------------------------------

# An element as {name nodes tail}: X lines end their nodes at the last word
# before the first parameter, two-terminal primitives after two nodes
proc splice::parse_element {line} {
    set words [regexp -all -inline {\S+} $line]
    set name [lindex $words 0]
    set letter [string toupper [string index $name 0]]
    if {$letter eq "X"} {
        set plain 0
        while {$plain < [llength $words] && ![string match "*=*" [lindex $words $plain]]} {
            incr plain
        }
        if {$plain < 3} {
            error "element '$line' has no model or fewer than one node"
        }
        set nodes [lrange $words 1 [expr {$plain - 2}]]
        set tail [lrange $words [expr {$plain - 1}] end]
    } elseif {$letter in {R C L}} {
        if {[llength $words] < 4} {
            error "element '$line' has fewer than two nodes and a value"
        }
        set nodes [lrange $words 1 2]
        set tail [lrange $words 3 end]
    } else {
        error "element '$line' is of a kind that an extraction does not hold"
    }
    return [list $name $nodes $tail]
}

proc splice::model_of {element} {
    return [string tolower [lindex $element 2 0]]
}

# Leading nodes against a pattern of nets, * standing for any net
proc splice::nodes_match {nodes nets} {
    if {[llength $nodes] < [llength $nets]} {
        return 0
    }
    foreach node $nodes net $nets {
        if {$net ne "" && $net ne "*" && $node ne $net} {
            return 0
        }
    }
    return 1
}

# Index of the one element that a device name or MODEL(NET,...) selects
proc splice::find_device {elements device} {
    set found {}
    set pick 0
    if {[regexp {^(.+)#([0-9]+)$} $device -> device pick] && $pick < 1} {
        error "device $device#$pick: instances count from 1"
    }
    if {[regexp {^([^()]+)\(([^()]*)\)$} $device -> model nets]} {
        set nets [split $nets ,]
        set index 0
        foreach element $elements {
            set nodes [lindex $element 1]
            if {[model_of $element] eq [string tolower $model] && [nodes_match $nodes $nets]} {
                lappend found $index
            }
            incr index
        }
    } else {
        set index 0
        foreach element $elements {
            if {[string equal -nocase [lindex $element 0] $device]} {
                lappend found $index
            }
            incr index
        }
    }
    if {[llength $found] == 0} {
        error "no device $device in the netlist"
    }
    if {$pick > 0} {
        if {$pick > [llength $found]} {
            error "device $device#$pick: only [llength $found] instances match"
        }
        return [lindex $found [expr {$pick - 1}]]
    }
    if {[llength $found] > 1} {
        error "device $device matches [llength $found] instances"
    }
    return [lindex $found 0]
}

proc splice::apply {table extracted} {
    set entries [read_table $table]
    set lines [logical_lines [read_file $extracted]]

    # body of the one subcircuit
    set start -1
    set end -1
    set index 0
    foreach item $lines {
        set text [string trim [lindex $item 1]]
        if {[regexp -nocase {^\.subckt\s} $text]} {
            if {$start >= 0} {
                error "$extracted holds more than one subcircuit"
            }
            set start $index
        } elseif {[regexp -nocase {^\.ends} $text]} {
            set end $index
        }
        incr index
    }
    if {$start < 0 || $end < $start} {
        error "$extracted holds no complete subcircuit"
    }

    set ports [lrange [regexp -all -inline {\S+} [lindex $lines $start 1]] 2 end]
    set elements {}
    set positions {}
    for {set index [expr {$start + 1}]} {$index < $end} {incr index} {
        lassign [lindex $lines $index] number text
        set text [string trim $text]
        if {$text eq "" || [string match "\\**" $text]} {
            continue
        }
        if {[catch {parse_element $text} element]} {
            error "$extracted:$number: $element"
        }
        lappend elements $element
        lappend positions $index
    }

    # nets that exist, ports included
    set nets [dict create]
    foreach port $ports {
        dict set nets $port 1
    }
    foreach element $elements {
        foreach node [lindex $element 1] {
            dict set nets $node 1
        }
    }

    set added {}
    foreach entry $entries {
        set net [dict get $entry net]
        set new [dict get $entry new]
        if {![dict exists $nets $net]} {
            error "splice [dict get $entry name]: no net $net in the netlist"
        }
        if {[dict exists $nets $new]} {
            error "splice [dict get $entry name]: net $new exists already"
        }
        foreach move [dict get $entry moves] {
            lassign $move device terminal
            set index [find_device $elements $device]
            set nodes [lindex $elements $index 1]
            if {$terminal > [llength $nodes]} {
                error "splice [dict get $entry name]: $device has no terminal $terminal"
            }
            set current [lindex $nodes [expr {$terminal - 1}]]
            if {$current ne $net} {
                error "splice [dict get $entry name]: terminal $terminal of $device is on $current, not $net"
            }
            lset elements $index 1 [expr {$terminal - 1}] $new
        }
        dict set nets $new 1
        lappend added "L_[dict get $entry name] $net $new [dict get $entry inductance]"
    }

    # written back in the extraction's order, the inductors before .ends
    set output {}
    set cursor 0
    for {set index 0} {$index < [llength $lines]} {incr index} {
        set at [lsearch -exact $positions $index]
        if {$at >= 0} {
            lassign [lindex $elements $at] name nodes tail
            lappend output [join [concat [list $name] $nodes $tail] " "]
        } else {
            if {$index == $end} {
                lappend output "* estimated inductances, tcl/splice.tcl"
                lappend output {*}$added
            }
            lappend output [lindex $lines $index 1]
        }
    }
    return [join $output "\n"]
}

# ----------------------------------------------------------------------------
# Command
# ----------------------------------------------------------------------------

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[llength $argv] != 3} {
        puts stderr "usage: tclsh tcl/splice.tcl TABLE EXTRACTED SPLICED"
        exit 2
    }
    lassign $argv table extracted spliced
    if {[catch {splice::apply $table $extracted} text]} {
        puts stderr "splice: $text"
        exit 1
    }
    file mkdir [file dirname $spliced]
    set handle [open $spliced w]
    puts $handle "* Generated by tcl/splice.tcl from $extracted and $table, do not edit"
    puts -nonewline $handle $text
    if {![string match "*\n" $text]} {
        puts $handle ""
    }
    close $handle
}
