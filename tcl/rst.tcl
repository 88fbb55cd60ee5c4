# ============================================================================
# rst.tcl                  reStructuredText writers for generated reports
# ============================================================================

namespace eval rst {}

proc rst::title {handle text underline} {
    puts $handle $text
    puts $handle [string repeat $underline [string length $text]]
    puts $handle ""
}

# Text filled to 76 columns, then a blank line
proc rst::paragraph {handle text} {
    set line ""
    foreach word [regexp -all -inline {\S+} $text] {
        if {$line ne "" && [string length "$line $word"] > 76} {
            puts $handle $line
            set line $word
        } elseif {$line eq ""} {
            set line $word
        } else {
            append line " " $word
        }
    }
    puts $handle $line
    puts $handle ""
}

# Simple table, the first row its header, widths from the contents
proc rst::table {handle rows} {
    set widths {}
    foreach row $rows {
        set column 0
        foreach cell $row {
            set width [string length $cell]
            if {$column >= [llength $widths]} {
                lappend widths $width
            } elseif {$width > [lindex $widths $column]} {
                lset widths $column $width
            }
            incr column
        }
    }
    set rule [join [lmap width $widths {string repeat = $width}] "  "]
    puts $handle $rule
    set number 0
    foreach row $rows {
        set line ""
        foreach cell $row width $widths {
            append line [format "%-*s  " $width $cell]
        }
        puts $handle [string trimright $line]
        if {[incr number] == 1} {
            puts $handle $rule
        }
    }
    puts $handle $rule
    puts $handle ""
}
