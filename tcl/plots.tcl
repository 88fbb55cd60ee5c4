# ============================================================================
# plots.tcl                Datasheet curves from bench runs
# ============================================================================

source [file join [file dirname [file normalize [info script]]] envelope.tcl]

namespace eval plots {
    variable config          signoff/kisteer.toml
    variable runs            build/plots
    variable data            build/plots/data
    variable figures         doc/plots
    variable spectrum        build/spectra/spectrum_fast.dat
    variable spectrum_corner tt
    variable width           640
    variable height          400
    variable port_a          "#1f5fa8"
    variable port_b          "#c8501e"
    variable control         "#8a8a8a"
}

# ----------------------------------------------------------------------------
# Files
# ----------------------------------------------------------------------------

proc plots::read_file {path} {
    if {![file readable $path]} {
        error "$path is missing or unreadable"
    }
    set handle [open $path r]
    set text [read $handle]
    close $handle
    return $text
}

proc plots::write_file {path text} {
    file mkdir [file dirname $path]
    set handle [open $path w]
    puts -nonewline $handle $text
    close $handle
}

# A table with exactly these columns, in this order, as a dict of lists.
proc plots::read_columns {path names} {
    set lines [split [string trim [read_file $path]] "\n"]
    set header [string tolower [lrange [lindex $lines 0] 0 end]]
    if {$header ne $names} {
        error "$path has the columns '$header', expected '$names'"
    }
    set table [dict create]
    foreach name $names {
        dict set table $name {}
    }
    set number 1
    foreach line [lrange $lines 1 end] {
        incr number
        if {[llength $line] != [llength $names]} {
            error "$path, line $number: expected [llength $names] values, read '$line'"
        }
        foreach name $names value $line {
            if {![string is double -strict $value] || [string match -nocase *nan* $value]} {
                error "$path, line $number: '$value' is not a number"
            }
            dict lappend table $name $value
        }
    }
    if {[llength [dict get $table [lindex $names 0]]] < 2} {
        error "$path holds no curve"
    }
    return $table
}

# Rows of numbers for gnuplot, one data block after another, blocks
# separated by two blank lines so that 'index' selects them.
proc plots::write_blocks {name blocks} {
    variable data
    set path [file join $data $name.txt]
    set text ""
    foreach rows $blocks {
        foreach row $rows {
            append text [join $row " "] "\n"
        }
        append text "\n\n"
    }
    write_file $path $text
    return $path
}

# ----------------------------------------------------------------------------
# Bench runs
# ----------------------------------------------------------------------------

# One bench at one corner, one thread, in its own folder. Returns the run
# folder that holds the files the deck wrote.
proc plots::simulate {bench corner} {
    variable config
    variable runs
    set out [file join $runs ${bench}_$corner]
    set log [file join $runs ${bench}_$corner.log]
    puts "signoff sim $bench --corner $corner"
    set status [catch {exec signoff sim $config $bench --corner $corner -j 1 --out $out 2>@1} output]
    write_file $log "$output\n"
    if {$status} {
        error "signoff sim of $bench at $corner failed, see $log"
    }
    set folder [file join $out spec $bench $corner]
    if {![file isdirectory $folder]} {
        error "signoff sim of $bench at $corner left no run folder $folder"
    }
    return $folder
}

# The corner as the run's deck states it in its first line, for example
# "tt, 2.5 V, 27 C".
proc plots::corner_text {folder corner} {
    set title [lindex [split [read_file [file join $folder run.sp]] "\n"] 0]
    if {![regexp {^\* run at (.+)$} $title -> text]} {
        error "[file join $folder run.sp] does not begin with the corner"
    }
    regsub "^$corner, " $text "" text
    return "$corner ($text)"
}

# Which cells a run simulated extracted, from the comment that signoff
# writes above each cell in cells.spice.
proc plots::source_text {folder} {
    set lines [split [read_file [file join $folder cells.spice]] "\n"]
    set extracted {}
    set schematic {}
    for {set k 1} {$k < [llength $lines]} {incr k} {
        if {![regexp {^\.subckt\s+(\S+)} [lindex $lines $k] -> cell]} {
            continue
        }
        set above [lindex $lines [expr {$k - 1}]]
        if {$above eq "* $cell, extracted by Magic"} {
            lappend extracted $cell
        } elseif {$above eq "* $cell"} {
            lappend schematic $cell
        }
    }
    if {[llength $extracted] + [llength $schematic] == 0} {
        error "cannot tell the cells of the run in $folder"
    }
    if {[llength $extracted] == 0} {
        return "every cell as its schematic"
    }
    set text "extracted [join $extracted " and "]"
    if {[llength $schematic] > 0} {
        append text ", other cells as schematics"
    }
    return $text
}

proc plots::caption {bench folder corner} {
    return "Made by make plots (tcl/plots.tcl) from signoff sim $bench at [corner_text $folder $corner],\\n[source_text $folder]"
}

# The sweep bench runs in plain ngspice with the header and cells of a
# sparam run, so it sees the same corner, options and extracted core.
# Returns the folder that holds its tables.
proc plots::sweep {folder} {
    variable runs
    set out [file dirname [file dirname [file dirname $folder]]]
    set lines [split [read_file [file join $folder run.sp]] "\n"]
    set cells [lsearch -exact $lines ".include cells.spice"]
    if {$cells < 2} {
        error "[file join $folder run.sp] has no header before its cells"
    }
    set header [lrange $lines 1 [expr {$cells - 1}]]
    set directory [file normalize [file join $runs sparam_sweep]]
    file delete -force $directory
    file mkdir $directory

    # ports.sp sets vdd and vctl defaults, so the corner's values are
    # repeated after it, as signoff does in its own decks.
    set deck [list "* kisteer sparam_sweep, [string trimleft [lindex $lines 0] {* }]" {*}$header \
        ".include [file normalize [file join $folder cells.spice]]" \
        ".include [file normalize benches/sparam_sweep.sp]" \
        {*}[lsearch -all -inline -regexp $header {^\.param }] .end]
    write_file [file join $directory sparam_sweep.sp] "[join $deck "\n"]\n"

    puts "ngspice sparam_sweep"
    set ::env(SPICE_USERINIT_DIR) [file normalize [file join $out spice]]
    set ::env(PDK) ihp-sg13g2
    set status [catch {exec sh -c "cd '$directory' && ngspice -b sparam_sweep.sp 2>&1"} log]
    write_file [file join $directory sparam_sweep.log] $log
    if {$status} {
        error "ngspice failed on sparam_sweep, see $directory/sparam_sweep.log"
    }
    foreach line [split $log "\n"] {
        if {[regexp -nocase {^\s*(error|fatal)|simulation\(s\) aborted|timestep too small|no such command|unable to open|undefined parameter|is not a valid} $line]} {
            error "ngspice reported '[string trim $line]' on sparam_sweep"
        }
    }
    return $directory
}

# ----------------------------------------------------------------------------
# gnuplot
# ----------------------------------------------------------------------------

proc plots::draw {name caption script} {
    variable data
    variable figures
    variable width
    variable height
    set png [file join $figures $name.png]
    set path [file join $data $name.gp]
    set preamble [join [list \
        "set terminal pngcairo size $width,$height noenhanced font 'DejaVu Sans,9' linewidth 1.2" \
        "set output '$png'" \
        "set grid lc rgb '#dcdcdc' lw 0.8" \
        "set border lc rgb '#404040'" \
        "set key noautotitle" \
        "set label 100 \"$caption\" at screen 0.01, screen 0.055 left font ',7' tc rgb '#606060'"] "\n"]
    write_file $path "$preamble\n$script\n"

    file mkdir $figures
    file delete $png
    set status [catch {exec gnuplot $path 2>@1} output]
    if {$status || [regexp -nocase {warning|error} $output]} {
        file delete $png
        error "gnuplot on $name: [string trim $output]"
    }
    if {![file exists $png] || [file size $png] == 0} {
        error "gnuplot wrote no $png"
    }
    puts [format "%-28s %6.1f kB" $png [expr {[file size $png] / 1024.0}]]
}

# ----------------------------------------------------------------------------
# Envelope helpers
# ----------------------------------------------------------------------------

# Every stride-th sample of the envelopes of a prepared record, in ns and mV.
proc plots::envelope_rows {waves stride} {
    set start [dict get $waves start]
    set step  [dict get $waves step]
    set rows {}
    set k 0
    foreach a [dict get $waves outa] b [dict get $waves outb] {
        if {$k % $stride == 0} {
            lappend rows [list [format %.5f [expr {($start + $k * $step) * 1e9}]] \
                [format %.4f [expr {$a * 1e3}]] [format %.4f [expr {$b * 1e3}]]]
        }
        incr k
    }
    return $rows
}

proc plots::control_rows {path column} {
    set table [envelope::read_table $path $column]
    set rows {}
    foreach time [dict get $table time] value [dict get $table $column] {
        lappend rows [list [format %.5f [expr {$time * 1e9}]] [format %.4f $value]]
    }
    return $rows
}

proc plots::peak {waves} {
    return [expr {1e3 * max([tcl::mathfunc::max {*}[dict get $waves outa]], [tcl::mathfunc::max {*}[dict get $waves outb]])}]
}

# ----------------------------------------------------------------------------
# S-parameters
# ----------------------------------------------------------------------------

proc plots::sparam {} {
    set folder [simulate sparam tt]
    set directory [sweep $folder]

    set blocks {}
    foreach mode {fast eco} {
        foreach port {a b} {
            set table [read_columns [file join $directory sweep_${mode}_$port.dat] \
                {frequency selected_db off_db s11_db}]
            set rows {}
            foreach frequency [dict get $table frequency] selected [dict get $table selected_db] \
                    off [dict get $table off_db] input [dict get $table s11_db] {
                lappend rows [list [format %.4f [expr {$frequency * 1e-9}]] $selected $off $input]
            }
            lappend blocks $rows
        }
    }
    set path [write_blocks sparam $blocks]

    set panel {
        plot '%PATH%' index %A% using 1:2 with lines lw 1.6 lc rgb '#1f5fa8', \
             ''       index %B% using 1:2 with lines lw 1.6 lc rgb '#1f5fa8' dt 2, \
             ''       index %A% using 1:3 with lines lw 1.6 lc rgb '#b03030', \
             ''       index %B% using 1:3 with lines lw 1.6 lc rgb '#b03030' dt 2, \
             ''       index %A% using 1:4 with lines lw 1.6 lc rgb '#2e8b3a', \
             ''       index %B% using 1:4 with lines lw 1.6 lc rgb '#2e8b3a' dt 2
    }
    set legend {
        NaN with lines lw 1.6 lc rgb '#1f5fa8' title 'S21 to the selected port', \
        NaN with lines lw 1.6 lc rgb '#b03030' title 'S21 to the off port', \
        NaN with lines lw 1.6 lc rgb '#2e8b3a' title 'S11 at the input', \
        NaN with lines lw 1.6 lc rgb '#404040' title 'port A selected', \
        NaN with lines lw 1.6 lc rgb '#404040' dt 2 title 'port B selected', \
        NaN with lines lw 1.2 lc rgb '#808080' dt 3 title 'carrier, 24.125 GHz'
    }
    set fast    [string trim [string map [list %PATH% $path %A% 0 %B% 1] $panel]]
    set economy [string trim [string map [list %PATH% $path %A% 2 %B% 3] $panel]]
    set legend  [string trim $legend]
    draw sparam [caption sparam $folder tt] [subst -nocommands {
        set multiplot
        set xrange [18:30]
        set yrange [-60:10]
        set xtics 2
        set ytics 10
        set xlabel 'frequency (GHz)'
        set ylabel 'differential S-parameter (dB)'
        set arrow 1 from 24.125, graph 0 to 24.125, graph 1 nohead dt 3 lc rgb '#808080'
        set bmargin at screen 0.36
        set tmargin at screen 0.91

        set title 'fast mode'
        set lmargin at screen 0.10
        set rmargin at screen 0.52
        $fast

        set title 'economy mode'
        set lmargin at screen 0.56
        set rmargin at screen 0.98
        unset ylabel
        set format y ''
        $economy

        # legend across both panels
        unset border
        unset tics
        unset xlabel
        unset title
        unset arrow
        set lmargin at screen 0
        set rmargin at screen 1
        set bmargin at screen 0.10
        set tmargin at screen 0.26
        set xrange [0:1]
        set yrange [0:1]
        set key center center vertical maxrows 3 reverse Left samplen 4 width 2
        plot $legend
        unset multiplot
    }]
}

# ----------------------------------------------------------------------------
# Edge train
# ----------------------------------------------------------------------------

proc plots::edges {corner} {
    variable port_a
    variable port_b
    variable control
    set folder [simulate rise_fast $corner]
    set table [file join $folder edges.dat]
    set waves [envelope::prepare $table]
    set figures [envelope::edge_figures $waves]
    set rises {}
    foreach entry $figures {
        lappend rises [expr {[dict get $entry rise] * 1e12}]
    }
    set path [write_blocks edges_$corner [list [envelope_rows $waves 5] [control_rows $table ctrl]]]
    set top [expr {1.3 * [peak $waves]}]
    set from [expr {floor(([lindex [dict get $waves edges] 0 0] - 0.3e-9) * 1e10) / 10}]
    set to   [expr {round([dict get $waves stop] * 1e10) / 10.0}]
    set note [format "envelope 10-90 rise %.0f to %.0f ps" [tcl::mathfunc::min {*}$rises] [tcl::mathfunc::max {*}$rises]]
    draw edges_$corner [caption rise_fast $folder $corner] [subst -nocommands {
        set lmargin 9
        set rmargin 9
        set bmargin 6.5
        set title 'Fast-mode CTRL edge train, envelopes of both outputs at $corner'
        set xlabel 'time (ns)'
        set ylabel 'differential envelope (mV peak)'
        set y2label 'CTRL (V)'
        set xrange [$from:$to]
        set yrange [0:$top]
        set y2range [-0.5:6]
        set ytics nomirror
        set y2tics 0, 1, 3
        set key top left vertical reverse Left samplen 2
        set label 1 '$note' at graph 0.98, graph 0.94 right
        plot '$path' index 0 using 1:2 with lines lw 1.6 lc rgb '$port_a' title 'port A', \
             ''      index 0 using 1:3 with lines lw 1.6 lc rgb '$port_b' title 'port B', \
             ''      index 1 using 1:2 axes x1y2 with lines lw 1.2 lc rgb '$control' title 'CTRL'
    }]
}

# ----------------------------------------------------------------------------
# Isolated wavelet
# ----------------------------------------------------------------------------

proc plots::isolated {} {
    variable port_a
    variable port_b
    variable control
    set folder [simulate isolated tt]
    set blocks {}
    set peaks {}
    foreach letter {a b} level {low high} {
        set table [file join $folder isolated_fast_$letter.dat]
        set waves [envelope::prepare $table]
        set found [envelope::scan_wavelets $waves]
        if {[llength $found] != 1 || [lindex $found 0 0] ne "out$letter"} {
            error "isolated_fast_$letter.dat holds no single wavelet on port [string toupper $letter]"
        }
        lassign [lindex $found 0] port width pulse
        set begin [lindex [dict get $waves edges] 0 0]
        set title($letter) [format "port %s selected by a %s CTRL pulse of %.0f ps" [string toupper $letter] $level [expr {$pulse * 1e12}]]
        set note($letter) [format "envelope width %.1f ps" [expr {$width * 1e12}]]
        lappend blocks [envelope_rows $waves 5] [control_rows $table ctrl]
        lappend peaks [peak $waves]
    }
    set path [write_blocks isolated $blocks]
    set top [expr {1.35 * [tcl::mathfunc::max {*}$peaks]}]
    set from [expr {floor(($begin - 0.3e-9) * 1e10) / 10}]
    set to   [expr {ceil(($begin + $pulse + 0.7e-9) * 1e10) / 10}]

    set panel {
        plot '%PATH%' index %WAVES% using 1:2 with lines lw 1.6 lc rgb '%A%' title 'port A', \
             ''       index %WAVES% using 1:3 with lines lw 1.6 lc rgb '%B%' title 'port B', \
             ''       index %CTRL% using 1:2 axes x1y2 with lines lw 1.2 lc rgb '%C%' title 'CTRL'
    }
    set colours [list %PATH% $path %A% $port_a %B% $port_b %C% $control]
    set first  [string trim [string map [list {*}$colours %WAVES% 0 %CTRL% 1] $panel]]
    set second [string trim [string map [list {*}$colours %WAVES% 2 %CTRL% 3] $panel]]
    draw isolated [caption isolated $folder tt] [subst -nocommands {
        set multiplot layout 1,2 margins 0.09,0.91,0.24,0.87 spacing 0.03,0 title 'Isolated fast-mode wavelets at tt' font ',10'
        set xrange [$from:$to]
        set yrange [0:$top]
        set y2range [-0.5:6]
        set xtics 0.5
        set mxtics 5
        set ytics nomirror
        unset y2tics
        set xlabel 'time (ns)'
        set ylabel 'differential envelope (mV peak)'
        set key top left vertical reverse Left samplen 2
        set title '$title(a)' font ',8'
        set label 1 '$note(a)' at graph 0.97, graph 0.94 right
        $first
        set title '$title(b)' font ',8'
        set label 1 '$note(b)' at graph 0.97, graph 0.94 right
        unset ylabel
        unset key
        set format y ''
        set y2tics 0, 1, 3
        set y2label 'CTRL (V)'
        $second
        unset multiplot
    }]
}

# ----------------------------------------------------------------------------
# Wake-up
# ----------------------------------------------------------------------------

proc plots::wakeup {} {
    variable port_a
    variable control
    set folder [simulate wakeup tt]
    set reference [file join $folder wake_reference.dat]
    set wake [file join $folder wake.dat]
    lassign [envelope::wake $reference $wake 1.0] time amplitude

    set table [envelope::read_table $wake {pd out}]
    set times [dict get $table time]
    set start [lindex $times 0]
    set step $envelope::step
    set record [envelope::detect [envelope::resample $times [dict get $table out] $step] $step $envelope::carrier]
    set released [lindex [lsearch -index 1 -inline [envelope::control_edges $times [dict get $table pd]] -1] 0]
    set rows {}
    for {set k 0} {$k < [llength $record]} {incr k 20} {
        lappend rows [list [format %.5f [expr {($start + $k * $step) * 1e9}]] [format %.4f [expr {[lindex $record $k] * 1e3}]]]
    }
    set path [write_blocks wakeup [list $rows [control_rows $wake pd]]]

    set level [expr {$amplitude * 1e3}]
    set low   [expr {$level * pow(10, -1.0 / 20)}]
    set high  [expr {$level * pow(10, 1.0 / 20)}]
    if {$time eq "Inf"} {
        set marker ""
        set note "not within 1 dB by the end of the record"
    } else {
        set settled [expr {($released + $time) * 1e9}]
        set marker "set arrow 2 from $settled, graph 0 to $settled, graph 1 nohead dt 2 lc rgb '#404040'"
        set note [format "within 1 dB %.2f ns after PD falls" [expr {$time * 1e9}]]
    }
    set top [expr {1.6 * $level}]
    set to [expr {[lindex $times end] * 1e9}]
    if {$time ne "Inf"} {
        set to [expr {min($to, ceil(($released + 3.0 * $time) * 1e9))}]
    }
    set above [expr {$high + 0.04 * $top}]
    set band [format "1 dB band about the awake level of %.1f mV" $level]
    draw wakeup [caption wakeup $folder tt] [subst -nocommands {
        set lmargin 9
        set rmargin 9
        set bmargin 6.5
        set title 'Wake-up from power-down, fast mode, port A at tt'
        set xlabel 'time (ns)'
        set ylabel 'differential envelope (mV peak)'
        set y2label 'PD (V)'
        set xrange [0:$to]
        set yrange [0:$top]
        set y2range [-0.5:6]
        set ytics nomirror
        set y2tics 0, 1, 3
        set key top left vertical reverse Left samplen 2
        set object 1 rect from graph 0, first $low to graph 1, first $high fc rgb '#e8f0e0' fs solid noborder behind
        $marker
        set label 1 '$note' at graph 0.98, graph 0.94 right
        set label 2 '$band' at graph 0.98, first $above right
        plot '$path' index 0 using 1:2 with lines lw 1.6 lc rgb '$port_a' title 'port A envelope', \
             ''      index 1 using 1:2 axes x1y2 with lines lw 1.2 lc rgb '$control' title 'PD'
    }]
}

# ----------------------------------------------------------------------------
# Pulse-train spectrum
# ----------------------------------------------------------------------------

proc plots::spectrum {} {
    variable spectrum
    variable spectrum_corner
    variable port_a
    if {![file exists $spectrum]} {
        error "$spectrum is missing, so the spectrum is not drawn (make spectra writes it)"
    }
    set table [read_columns $spectrum {frequency selected_db idle_db}]
    set rows {}
    foreach frequency [dict get $table frequency] selected [dict get $table selected_db] idle [dict get $table idle_db] {
        lappend rows [list [format %.6f [expr {$frequency * 1e-9}]] $selected $idle]
    }
    set path [write_blocks spectrum [list $rows]]
    set caption "Made by make plots (tcl/plots.tcl) from $spectrum (make spectra),\\nVerilog-A model at $spectrum_corner"
    draw spectrum $caption [subst -nocommands {
        set lmargin 9
        set rmargin 3
        set bmargin 6.5
        set title 'Pulse-train spectrum, fast mode'
        set xlabel 'frequency (GHz)'
        set ylabel 'spectral level (dB)'
        set key top right
        plot '$path' using 1:2 with lines lw 1.4 lc rgb '$port_a' title 'selected', \
             ''      using 1:3 with lines lw 1.4 lc rgb '#8a8a8a' title 'idle'
    }]
}

# ----------------------------------------------------------------------------
# Command line
# ----------------------------------------------------------------------------

proc plots::main {arguments} {
    if {[auto_execok gnuplot] eq ""} {
        error "gnuplot is not installed (Debian package gnuplot-nox)"
    }
    set steps {sparam {edges tt} {edges slow_hot} isolated wakeup spectrum}
    if {[llength $arguments] > 0} {
        set steps $arguments
    }
    set failed {}
    foreach step $steps {
        if {[catch {plots::[lindex $step 0] {*}[lrange $step 1 end]} message]} {
            puts stderr "plots: $step: $message"
            lappend failed $step
        }
    }
    if {[llength $failed] > 0} {
        error "no plot from [join $failed ", "]"
    }
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {plots::main $argv} message]} {
        puts stderr "plots: $message"
        exit 1
    }
}
