# ============================================================================
# fingers.tcl              Parallel MOS fingers joined into one device
# ============================================================================
# tclsh tcl/fingers.tcl NETLIST MERGED
#
# Magic extracts each finger of a MOS device as a device of its own. The
# fingers of one device share gate, bulk, length and the pair of source and
# drain nets, and are written back as one instance of ng fingers with the
# summed width and junction areas, as LVS joins them. A finger drawn the
# other way round has its drain and source areas exchanged first. Every
# other element is left as it stands, in its place.

source [file join [file dirname [info script]] splice.tcl]

namespace eval fingers {
    variable kinds {sg13_hv_nmos sg13_hv_pmos sg13_lv_nmos sg13_lv_pmos}
}

proc fingers::number {text} {
    set scale {"" 1 t 1e12 g 1e9 meg 1e6 k 1e3 m 1e-3 u 1e-6 n 1e-9 p 1e-12 f 1e-15 a 1e-18}
    if {![regexp -nocase {^([-+]?[0-9]*\.?[0-9]+(?:e[-+]?[0-9]+)?)(meg|[tgkmunpfa]?)$} $text -> value suffix]} {
        error "'$text' is not a number"
    }
    return [expr {$value * [dict get $scale [string tolower $suffix]]}]
}

# {name d g s b model params} of a kit MOS line, or {} for any other line
proc fingers::parse {line} {
    variable kinds
    set words [regexp -all -inline {\S+} $line]
    if {[llength $words] < 6 || ![string match -nocase x* [lindex $words 0]]
        || [lsearch -exact $kinds [string tolower [lindex $words 5]]] < 0} {
        return {}
    }
    set params {}
    foreach word [lrange $words 6 end] {
        if {![regexp {^([^=]+)=(.+)$} $word -> key value]} {
            error "MOS line '$line' has a word '$word' that is no parameter"
        }
        dict set params [string tolower $key] $value
    }
    foreach key {w l} {
        if {![dict exists $params $key]} {
            error "MOS line '$line' has no $key"
        }
    }
    return [list [lindex $words 0] {*}[lrange $words 1 4] [string tolower [lindex $words 5]] $params]
}

# Key of the device a finger belongs to, and whether it runs reversed
proc fingers::key {device} {
    lassign $device name drain gate source bulk model params
    set rest [dict remove $params w ad as pd ps ng]
    set ends [lsort [list $drain $source]]
    set reversed [expr {[lindex $ends 0] ne $drain}]
    return [list [list $model $gate $bulk $ends [lsort -stride 2 $rest]] $reversed]
}

proc fingers::merge {text} {
    set lines [split $text "\n"]
    set groups {}
    set order {}
    set index 0
    foreach line $lines {
        set device [parse $line]
        if {$device ne {}} {
            lassign $device name drain gate source bulk model params
            if {[dict exists $params m] && [number [dict get $params m]] != 1} {
                incr index
                continue
            }
            lassign [key $device] group reversed
            if {![dict exists $groups $group]} {
                lappend order $group
            }
            dict lappend groups $group [list $index $reversed $params]
        }
        incr index
    }

    set replace {}
    set drop {}
    foreach group $order {
        set members [dict get $groups $group]
        if {[llength $members] < 2} {
            continue
        }
        lassign $group model gate bulk ends rest
        set width 0.0
        set count 0
        set areas {ad 0.0 as 0.0 pd 0.0 ps 0.0}
        foreach member $members {
            lassign $member index reversed params
            set width [expr {$width + [number [dict get $params w]]}]
            set count [expr {$count + ([dict exists $params ng] ? int([number [dict get $params ng]]) : 1)}]
            foreach {key other} {ad as as ad pd ps ps pd} {
                set from [expr {$reversed ? $other : $key}]
                if {[dict exists $params $from]} {
                    dict set areas $key [expr {[dict get $areas $key] + [number [dict get $params $from]]}]
                }
            }
            lappend drop $index
        }
        set first [lindex $members 0 0]
        set name [lindex [regexp -all -inline {\S+} [lindex $lines $first]] 0]
        set words [list $name [lindex $ends 0] $gate [lindex $ends 1] $bulk $model]
        lappend words [format "w=%.6g" $width] "l=[dict get [lindex $members 0 2] l]" "ng=$count"
        foreach key {ad as pd ps} {
            lappend words [format "%s=%.6g" $key [dict get $areas $key]]
        }
        foreach {key value} $rest {
            if {$key ne "l"} {
                lappend words "$key=$value"
            }
        }
        dict set replace $first [join $words]
    }

    set result {}
    set index 0
    foreach line $lines {
        if {[dict exists $replace $index]} {
            lappend result [dict get $replace $index]
        } elseif {[lsearch -exact -integer $drop $index] < 0} {
            lappend result $line
        }
        incr index
    }
    return [join $result "\n"]
}

if {[info exists argv0] && [file tail $argv0] eq "fingers.tcl"} {
    if {[llength $argv] != 2} {
        puts stderr "usage: tclsh tcl/fingers.tcl NETLIST MERGED"
        exit 2
    }
    lassign $argv input output
    if {[catch {
        set merged [fingers::merge [splice::read_file $input]]
        set handle [open $output w]
        puts -nonewline $handle $merged
        close $handle
    } message]} {
        file delete -force $output
        puts stderr "fingers: $message"
        exit 1
    }
}
