# ============================================================================
# model_params.tcl         Model parameter sets of every corner
# ============================================================================

source [file join [file dirname [file normalize [info script]]] model.tcl]
source [file join [file dirname [file normalize [info script]]] config.tcl]

set config  signoff/kisteer.toml
set folder  build/model_params
set target  model/kisteer_params.lib

proc derive {corner} {
    set out $::folder/$corner
    file delete -force $out
    set command [list signoff sim $::config model --corner $corner -j 1 --out $out]
    puts "model-params: $command"

    # signoff judges the rows of a bench that printed no agreement and
    # exits with 1, so only the written set tells whether the run worked
    set ::env(MODEL_PARAMETERS_ONLY) 1
    catch {exec {*}$command 2>@1} log
    unset ::env(MODEL_PARAMETERS_ONLY)
    set handle [open $out.log w]
    puts $handle $log
    close $handle

    set path $out/spec/model/$corner/model_parameters.spice
    if {![file readable $path]} {
        error "the model bench wrote no parameters at $corner (see $out.log)"
    }
    set handle [open $path r]
    set lines [split [string trim [read $handle]] "\n"]
    close $handle
    set set [dict create]
    foreach line [lrange $lines 1 end] {
        if {![regexp {^\.param\s+(\w+)\s*=\s*(\S+)$} $line -> name value] || ![string is double -strict $value]} {
            error "unreadable line in $path: $line"
        }
        dict set set $name $value
    }
    return $set
}

set start [clock seconds]
set sets [dict create]
set corners {}
foreach fields [config::entries [config::read $config] corner] {
    lappend corners [dict get $fields name]
}
if {[llength $corners] == 0} {
    error "$config names no corner"
}
foreach corner $corners {
    dict set sets $corner [derive $corner]
}
file mkdir $folder
set scratch $folder/kisteer_params.lib
model::write_parameter_set $scratch $sets "tcl/model_params.tcl (make model-params)"

# every corner must read back whole before the committed file is replaced
foreach corner [dict keys $sets] {
    model::read_parameter_set $scratch $corner
}
file copy -force $scratch $target
puts "model-params: wrote $target in [expr {[clock seconds] - $start}] s"
