# ============================================================================
# config.tcl               Sign-off configuration as Tcl dicts
# ============================================================================

package require json

namespace eval config {}

# Python's standard TOML reader turns a configuration and its included
# limits into JSON, so no TOML parser of this project's own reads them.
# Returns the included file's tables first, each a dict.
proc config::read {path} {
    set script {
import json, sys, tomllib
with open(sys.argv[1], "rb") as handle:
    top = tomllib.load(handle)
tables = []
if "include" in top:
    with open(top["include"], "rb") as handle:
        tables.append(tomllib.load(handle))
tables.append(top)
print(json.dumps(tables))
}
    if {[catch {exec python3 -c $script $path} text]} {
        error "cannot read $path: $text"
    }
    return [::json::json2dict $text]
}

# Every entry of one kind (corner, bench, spec) over all the tables
proc config::entries {tables kind} {
    set result {}
    foreach table $tables {
        if {[dict exists $table $kind]} {
            lappend result {*}[dict get $table $kind]
        }
    }
    return $result
}
