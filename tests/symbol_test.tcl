# ============================================================================
# symbol_test.tcl          Tests of the macro's xschem symbol
# ============================================================================

set project [file dirname $here]
set scratch [file join $project build tests symbol]
file delete -force $scratch
file mkdir $scratch

# Port order of the macro's subcircuit
proc subckt_ports {path name} {
    set handle [open $path r]
    set text [read $handle]
    close $handle
    foreach line [split $text "\n"] {
        set words [regexp -all -inline {\S+} $line]
        if {[string equal -nocase [lindex $words 0] .subckt] && [lindex $words 1] eq $name} {
            return [lrange $words 2 end]
        }
    }
    error "$path holds no subcircuit $name"
}

# ----------------------------------------------------------------------------
# A parent sheet that places the symbol
# ----------------------------------------------------------------------------

set rcfile [file join $env(PDK_ROOT) ihp-sg13g2 libs.tech xschem xschemrc]
set env(PDK) ihp-sg13g2
set status [catch {
    exec xschem -n -s -q -x --rcfile $rcfile \
        --tcl "set undo_type memory; append XSCHEM_LIBRARY_PATH :[file join $project cells]" \
        -o $scratch -N parent.spice [file join $here cases symbol_parent.sch] 2>@1
} output]
set netlist [file join $scratch parent.spice]
report symbol_parent_netlisted [expr {$status == 0 && [file exists $netlist]}] "status $status"

set instance {}
set include {}
if {[file exists $netlist]} {
    set handle [open $netlist r]
    foreach line [split [read $handle] "\n"] {
        if {[string match "x1 *" $line]} {
            set instance [lrange [regexp -all -inline {\S+} $line] 1 end]
        } elseif {[string match -nocase ".include *" $line]} {
            set include [lindex $line 1]
        }
    }
    close $handle
}

# The parent's nets are named after the pins they reach, in lower case, so
# the instance line must list them in the subcircuit's order
set ports [subckt_ports [file join $project spice kisteer.spice] kisteer]
set expected [string map {rfin_p in_p rfin_n in_n rfa_p a_p rfa_n a_n rfb_p b_p rfb_n b_n gnd 0} [string tolower $ports]]
report symbol_pin_order [expr {[lrange $instance 0 end-1] eq $expected && [lindex $instance end] eq "kisteer"}] $instance
report symbol_names_netlist [expr {[file normalize $include] eq [file normalize [file join $project spice kisteer.spice]]}] $include
