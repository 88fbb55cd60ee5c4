# ============================================================================
# figures.tcl              Figure tables of every bench over the corners
# ============================================================================

source [file join [file dirname [file normalize [info script]]] rst.tcl]
source [file join [file dirname [file normalize [info script]]] config.tcl]

set config   signoff/kisteer.toml
set report   doc/figures.rst
set folder   build/figures
set parallel [expr {[info exists env(JOBS)] ? $env(JOBS) : 3}]
set typical  tt

# ----------------------------------------------------------------------------
# Configuration
# ----------------------------------------------------------------------------

set tables  [config::read $config]
set corners {}
set benches {}
set rows    {}
foreach fields [config::entries $tables corner] {
    lappend corners [dict get $fields name]
}
foreach fields [config::entries $tables bench] {
    lappend benches [dict get $fields name]
}
foreach fields [config::entries $tables spec] {
    dict set fields at_keys {}
    if {[dict exists $fields at]} {
        dict set fields at_keys [lsort [dict keys [dict get $fields at]]]
    }
    lappend rows $fields
}
if {$typical ni $corners || [llength $benches] == 0} {
    puts stderr "figures: $config names no $typical corner or no bench"
    exit 2
}

# ----------------------------------------------------------------------------
# Runs
# ----------------------------------------------------------------------------

# The vce bench takes several times longer than any other, so its runs
# start first to keep the three slots busy to the end.
set queue {}
foreach bench [lsort -command {apply {{a b} {expr {($b eq "vce") - ($a eq "vce")}}}} $benches] {
    foreach corner $corners {
        lappend queue [list $bench $corner]
    }
}
set running 0
set output [dict create]
set status [dict create]

proc write_file {path text} {
    set handle [open $path w]
    puts -nonewline $handle $text
    close $handle
}

proc read_file {path} {
    set handle [open $path r]
    set text [read $handle]
    close $handle
    return $text
}

proc start {job} {
    lassign $job bench corner
    set out $::folder/${bench}_$corner
    file delete -force $out
    set command [list signoff sim $::config $bench --corner $corner -j 1 --out $out]
    puts "figures: $command"
    if {[catch {open |[concat $command [list 2>@1]] r} channel]} {
        dict set ::output $job ""
        dict set ::status $job "no start: $channel"
        write_file $::folder/[join $job _].log ""
        write_file $::folder/[join $job _].status "no start: $channel"
        return
    }
    fconfigure $channel -blocking 0
    dict set ::output $job ""
    fileevent $channel readable [list collect $channel $job]
    incr ::running
}

proc collect {channel job} {
    dict append ::output $job [read $channel]
    if {![eof $channel]} {
        return
    }
    fconfigure $channel -blocking 1
    set result 0
    if {[catch {close $channel} message options]} {
        set code [dict get $options -errorcode]
        if {[lindex $code 0] eq "CHILDSTATUS"} {
            set result [lindex $code 2]
        } else {
            set result $message
        }
    }
    dict set ::status $job $result
    write_file $::folder/[join $job _].log [dict get $::output $job]
    write_file $::folder/[join $job _].status $result
    incr ::running -1
    puts "figures: [join $job { at }] done, exit status $result"
    launch
}

proc launch {} {
    while {$::running < $::parallel && [llength $::queue]} {
        set job [lindex $::queue 0]
        set ::queue [lrange $::queue 1 end]
        start $job
    }
    if {$::running == 0 && ![llength $::queue]} {
        set ::finished 1
    }
}

# With --report the tables are written again from the logs of the last
# run, which keeps a fix of the report from costing a whole run.
set reported [expr {[lindex $argv 0] eq "--report"}]
if {$reported} {
    if {[catch {string trim [read_file $folder/commit]} sources]} {
        puts stderr "figures: $folder holds no previous run"
        exit 2
    }
    foreach job $queue {
        if {[catch {
            dict set output $job [read_file $folder/[join $job _].log]
            dict set status $job [string trim [read_file $folder/[join $job _].status]]
        }]} {
            dict set output $job ""
            dict set status $job "no log of the last run"
        }
    }
} else {
    if {[catch {exec git rev-parse --short HEAD} sources]} {
        set sources "an unknown commit"
    } elseif {[exec git status --porcelain -- cells spice layout model benches tcl signoff Makefile] ne ""} {
        append sources " with local changes"
    }
    file mkdir $folder
    write_file $folder/commit $sources
    launch
    vwait finished
}

# ----------------------------------------------------------------------------
# Printed figures
# ----------------------------------------------------------------------------

# Each run prints one line per condition, "BENCH CORNER[ CONDITION]: a=1.2,
# b=0.5..0.9, ...", a line per row of the configuration, and the list of
# cells that stayed schematic.
set values    [dict create]
set order     [dict create]
set verdicts  [dict create]
set schematic [dict create]
set failures  [dict create]

# The first reason of a run is kept, because later ones follow from it.
proc fail {bench corner reason} {
    if {![dict exists $::failures [list $bench $corner]]} {
        dict set ::failures [list $bench $corner] $reason
    }
}

foreach bench $benches {
    foreach corner $corners {
        set job [list $bench $corner]
        set text [dict get $output $job]
        set result [dict get $status $job]
        set last [lindex [split [string trim $text] "\n"] end]

        # signoff sim exits with 1 when a row is missed, so that status
        # counts as a failed run only when no row was missed.
        if {$result ni {0 1}} {
            fail $bench $corner "signoff sim ended with '$result' ($last)"
            continue
        }
        foreach file {values.csv table.md} {
            if {![file readable $folder/${bench}_$corner/spec/$file]} {
                fail $bench $corner "no spec/$file was written"
            }
        }

        set printed 0
        set missed 0
        foreach line [split $text "\n"] {
            if {[regexp "^$bench ${corner}(?: (\[^:\]+))?: (.*)\$" $line -> condition items]} {
                foreach item [split $items ","] {
                    set item [string trim $item]
                    if {![regexp {^([A-Za-z_]\w*)=([^(]+)(\(sigma [^)]*\))?$} $item -> name value]} {
                        fail $bench $corner "printed '[string trim $items]'"
                        break
                    }
                    set range [split [string map {.. |} $value] |]
                    if {[llength $range] == 1} {
                        lappend range $value
                    }
                    if {[llength $range] != 2
                        || ![string is double -strict [lindex $range 0]]
                        || ![string is double -strict [lindex $range 1]]
                        || [string match -nocase *nan* $value] || [string match -nocase *inf* $value]} {
                        fail $bench $corner "$name printed as $value"
                        continue
                    }
                    set key [list $bench $condition $name]
                    dict set values $key $corner $range
                    if {![dict exists $order $key]} {
                        dict set order $key [dict size $order]
                    }
                    incr printed
                }
            } elseif {[regexp {^row (\S+), ([^:]+): (.*)$} $line -> row verdict rest]} {
                set verdict [string map {" on the schematic" ""} $verdict]
                if {$verdict ni {met missed}} {
                    fail $bench $corner "row $row $verdict: $rest"
                    continue
                }
                if {$verdict eq "missed"} {
                    incr missed
                }
                regexp {^([^(]*) \(} $rest -> rest
                dict set verdicts $row $corner [list $verdict [string trim $rest]]
            } elseif {[regexp {Schematic of ([^;]+);} $line -> cells]} {
                dict set schematic $bench $corner $cells
            }
        }
        if {$result == 1 && !$missed} {
            fail $bench $corner "signoff sim exited with status 1 and missed no row ($last)"
        }
        if {!$printed} {
            fail $bench $corner "no figure was printed"
        }
    }
}

# ----------------------------------------------------------------------------
# Tables
# ----------------------------------------------------------------------------

proc condition_keys {condition} {
    if {$condition eq "mismatch"} {
        return mismatch
    }
    set keys {}
    foreach pair $condition {
        lappend keys [lindex [split $pair =] 0]
    }
    return [lsort -unique $keys]
}

proc matching_rows {figure condition} {
    set keys [condition_keys $condition]
    set found {}
    foreach row $::rows {
        if {[dict get $row figure] ne $figure} {
            continue
        }
        if {$keys eq "mismatch"} {
            set match [dict exists $row samples]
        } else {
            set match [expr {![dict exists $row samples] && [dict get $row at_keys] eq $keys}]
        }
        if {$match} {
            lappend found $row
        }
    }
    return $found
}

proc limit_text {row {named 1}} {
    set words {}
    if {[dict exists $row min] && [dict exists $row max]} {
        set words "[dict get $row min] to [dict get $row max]"
    } elseif {[dict exists $row min]} {
        set words "at least [dict get $row min]"
    } elseif {[dict exists $row max]} {
        set words "at most [dict get $row max]"
    }
    set notes {}
    if {$named} {
        lappend notes [dict get $row name]
    }
    if {[dict exists $row stretch] && [dict get $row stretch] eq "true"} {
        lappend notes stretch
    }
    if {[dict exists $row out_of_reach]} {
        lappend notes "out of reach"
    }
    if {[dict exists $row corners] && [llength [dict get $row corners]] < [llength $::corners]} {
        lappend notes "signed off at [join [dict get $row corners] {, }]"
    }
    if {[llength $notes]} {
        append words " ([join $notes {, }])"
    }
    return $words
}

proc source_of {bench name} {
    if {$bench ne "model"} {
        return "extracted core"
    }
    switch -glob -- $name {
        model_*     { return "model" }
        transistor_* { return "extracted core" }
        tau_*       { return "block runs, extracted core" }
        default     { return "model against extracted core" }
    }
}

proc unit_of {figure} {
    foreach row $::rows {
        if {[dict get $row figure] eq $figure && [dict exists $row unit]} {
            return [dict get $row unit]
        }
    }
    return ""
}

# Four significant digits, which is what a simulated figure carries here
proc rounded {value} {
    if {![string is double -strict $value]} {
        return $value
    }
    return [format %.4g $value]
}

proc show {range} {
    lassign [lmap value $range {rounded $value}] low high
    if {$low eq $high} {
        return $low
    }
    return "$low to $high"
}


# ----------------------------------------------------------------------------
# Report
# ----------------------------------------------------------------------------

set handle [open $report w]
puts $handle ".. ==========================================================================="
puts $handle ".. figures.rst              Generated by tcl/figures.tcl, do not edit"
puts $handle ".. ==========================================================================="
puts $handle ""
rst::title $handle "Figures over the corners" =
rst::paragraph $handle "This file is generated by ``make figures`` (tcl/figures.tcl) on commit\
    $sources of the netlists and the model. For every bench of $config\
    and each corner ([join $corners {, }]) it runs ``signoff sim $config BENCH --corner CORNER -j 1\
    --out $folder/BENCH_CORNER``, $parallel runs at a time, and collects every figure that\
    the runs printed. cb_pairs and steer_quad are the drawn core, extracted from its GDS\
    with capacitance, and cb_pairs carries the strap and return inductances that\
    ``make splice`` adds to its extraction. ctrl_driver, base_bias and bias_gen are schematics, so signoff calls\
    every result \"on the schematic\"."
rst::paragraph $handle "Each table gives the least value over the corners and the corner where it\
    falls, the value or range at $typical, and the greatest value with its corner.\
    A figure printed several times in one run (states, modes, edges, samples) is\
    taken over all of them. A condition names an added run of the bench (mismatch\
    holds the seeds that a row asks for), and the limit is that of the rows of the\
    configuration on the figure under that condition."
if {$reported} {
    rst::paragraph $handle "The tables were written again from the logs of that run by\
        ``tclsh tcl/figures.tcl --report``, with no new simulation."
}

set number 0
foreach bench $benches {
    incr number
    rst::title $handle "$number. $bench" -

    set cells {}
    if {[dict exists $schematic $bench]} {
        set cells [lsort -unique [dict values [dict get $schematic $bench]]]
    }
    set sentence "The $bench bench printed the figures below"
    if {[llength $cells] == 1} {
        append sentence ", with the schematic of [lindex $cells 0] and the extracted core"
    }
    if {$bench eq "model"} {
        append sentence ". The model's parameters come from block runs of the extracted\
            core, the output network and the macro's AC gain at each corner"
    }
    rst::paragraph $handle "$sentence."

    set keys {}
    foreach key [dict keys $values] {
        if {[lindex $key 0] eq $bench} {
            lappend keys $key
        }
    }
    set keys [lsort -command {apply {{a b} {expr {[dict get $::order $a] - [dict get $::order $b]}}}} $keys]
    set lines {}
    foreach key $keys {
        lassign $key bench condition name
        set figure $bench.$name
        set found [dict get $values $key]
        set missing {}
        foreach corner $corners {
            if {[dict exists $failures [list $bench $corner]]} {
                lappend missing "failed at $corner"
            } elseif {![dict exists $found $corner]} {
                lappend missing "not printed at $corner"
                fail $bench $corner "$name not printed"
            }
        }

        set least {}
        set greatest {}
        dict for {corner range} $found {
            lassign $range low high
            if {$least eq "" || $low < [lindex $least 0]} {
                set least [list $low $corner]
            }
            if {$greatest eq "" || $high > [lindex $greatest 0]} {
                set greatest [list $high $corner]
            }
        }
        if {[llength $missing]} {
            set least [list failed [join $missing {, }]]
            set greatest $least
        }
        set middle failed
        if {[dict exists $found $::typical]} {
            set middle [show [dict get $found $::typical]]
        }

        set limits [join [lmap row [matching_rows $figure $condition] {limit_text $row}] "; "]
        lset least 0 [rounded [lindex $least 0]]
        lset greatest 0 [rounded [lindex $greatest 0]]
        lappend lines [list $name $condition [unit_of $figure] {*}$least $middle {*}$greatest $limits [source_of $bench $name]]
    }
    if {[llength $lines]} {
        rst::table $handle [linsert $lines 0 [list Figure Condition Unit Minimum Corner "Typical ($typical)" Maximum Corner Limit Source]]
    } else {
        rst::paragraph $handle "No figure: every run of this bench failed."
    }
}

incr number
rst::title $handle "$number. Rows" -
rst::paragraph $handle "The table below copies, for each row of the configuration, the verdict\
    and the worst value that signoff printed at each corner, the words \"on the\
    schematic\" left out. signoff sim judges every row at the corner that it runs,\
    also a row that the sign-off holds at fewer corners, whose limit says so. A dash\
    marks a corner at which no verdict was printed."
set lines {}
foreach row $rows {
    set name [dict get $row name]
    set line [list $name [dict get $row figure] [limit_text $row 0]]
    foreach corner $corners {
        if {[dict exists $verdicts $name $corner]} {
            lassign [dict get $verdicts $name $corner] verdict worst
            lappend line "$verdict, $worst"
        } elseif {[dict exists $failures [list [lindex [split [dict get $row figure] .] 0] $corner]]} {
            lappend line failed
        } else {
            lappend line -
        }
    }
    lappend lines $line
}
rst::table $handle [linsert $lines 0 [list Row Figure Limit {*}$corners]]

incr number
rst::title $handle "$number. Failed runs" -
if {[dict size $failures]} {
    rst::paragraph $handle "The runs below failed or printed a figure that is not a number, so\
        the figures that depend on them read \"failed\" above."
    set lines {}
    dict for {job reason} $failures {
        lappend lines [list {*}$job $reason]
    }
    rst::table $handle [linsert $lines 0 {Bench Corner Reason}]
} else {
    rst::paragraph $handle "Every run finished and printed its figures."
}
close $handle

puts "figures: wrote $report, [dict size $failures] failed runs"
exit [expr {[dict size $failures] > 0}]
