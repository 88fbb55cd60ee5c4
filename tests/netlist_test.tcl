# ============================================================================
# netlist_test.tcl         Tests of the netlist rule
# ============================================================================

set project [file dirname $here]
set copy [file join $project build tests netlist]
file delete -force $copy
file mkdir $copy
file copy [file join $project Makefile] [file join $project cells] $copy

# Run make in the scratch copy, returning {status output}
proc make_in {folder arguments} {
    set status [catch {exec make -s -C $folder {*}$arguments 2>@1} output]
    regsub {\n?child process exited abnormally$} $output {} output
    return [list $status [string trim $output]]
}

# ----------------------------------------------------------------------------
# Symbol renamed in base_bias
# ----------------------------------------------------------------------------

# Every rppd of base_bias points at a symbol that the kit does not have
set schematic [file join $copy cells base_bias.sch]
set handle [open $schematic r]
set text [read $handle]
close $handle
set renamed [regsub -all {sg13g2_pr/rppd\.sym} $text {sg13g2_pr/rppd_renamed.sym} text]
set handle [open $schematic w]
puts -nonewline $handle $text
close $handle
report netlist_case_built [expr {$renamed > 0}] "renamed $renamed rppd instances"

lassign [make_in $copy build/netlist/base_bias.spice] status output
report netlist_missing_symbol_fails [expr {$status != 0 && [string match "*missing symbol*" $output]}] \
    [lsearch -inline -glob [split $output "\n"] "*missing symbol*"]
report netlist_missing_symbol_deleted [expr {![file exists [file join $copy build netlist base_bias.spice]]}] \
    "netlist [expr {[file exists [file join $copy build netlist base_bias.spice]] ? "left behind" : "removed"}]"

# The untouched cells still build in the same copy
lassign [make_in $copy build/netlist/bias_gen.spice] status output
report netlist_intact_cell [expr {$status == 0 && [file exists [file join $copy build netlist bias_gen.spice]]}] \
    "exit status $status"

# ----------------------------------------------------------------------------
# Wrong PDK_ROOT
# ----------------------------------------------------------------------------

lassign [make_in $copy [list PDK_ROOT=/tmp/nokit build/netlist/cb_pairs.spice]] status output
report netlist_wrong_pdk_fails [expr {$status != 0}] "exit status $status"
report netlist_wrong_pdk_message [expr {[string match "*PDK_ROOT*/tmp/nokit*" $output] && ![string match "*xschem -n*" $output]}] \
    [lindex [split $output "\n"] 0]
