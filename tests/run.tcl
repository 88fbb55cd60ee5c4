# ============================================================================
# run.tcl                  Test runner of the measurement and build
# ============================================================================

set here [file dirname [file normalize [info script]]]

set passed 0
set failed 0
set missed_listed 0

# Cases that fail today and are kept as listed misses
set listed_misses {}
if {[file readable [file join $here misses.txt]]} {
    set handle [open [file join $here misses.txt] r]
    foreach line [split [read $handle] "\n"] {
        if {[string trim $line] ne "" && ![string match "#*" [string trim $line]]} {
            lappend listed_misses [lindex $line 0]
        }
    }
    close $handle
}

proc report {name ok detail} {
    global passed failed listed_misses missed_listed
    if {$ok} {
        incr passed
        puts "ok    $name ($detail)"
    } elseif {[lsearch -exact $listed_misses $name] >= 0} {
        incr missed_listed
        puts "MISS  $name ($detail), a listed miss"
    } else {
        incr failed
        puts "FAIL  $name ($detail)"
    }
}

proc expect_error {name script pattern} {
    if {[catch {uplevel 1 $script} message]} {
        report $name [string match -nocase $pattern $message] "message: $message"
    } else {
        report $name 0 "no error"
    }
}

# A test file that stops is counted as one failure
foreach file {envelope_test.tcl netlist_test.tcl model_test.tcl spectra_test.tcl splice_test.tcl routes_test.tcl symbol_test.tcl fingers_test.tcl} {
    if {[catch {source [file join $here $file]} message]} {
        report $file 0 "stopped: $message"
    }
}

if {$missed_listed > 0} {
    puts "$missed_listed of the failures are listed misses in tests/misses.txt"
}
puts "$passed passed, [expr {$failed + $missed_listed}] failed"
exit [expr {$failed > 0}]
