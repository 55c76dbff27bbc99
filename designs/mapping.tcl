# Checks of a netlist mapped by Yosys

package require json

namespace eval ::mapping {}

# Read a whole file
proc ::mapping::slurp {path} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

# Run Yosys with the given arguments and give its output. Yosys 0.69 keeps
# ABC's copy of a Liberty under TMPDIR, keyed by the file's path alone, and
# mapped onto a stale copy after the file had changed. Each run therefore
# gets a fresh, short TMPDIR of its own, since ABC hung here under a long one.
proc ::mapping::run {arguments} {
    set folder [exec mktemp -d /tmp/yosys.XXXXXX]
    try {
        exec env TMPDIR=$folder yosys {*}$arguments 2>@1
    } finally {
        file delete -force $folder
    }
}

# Run a Yosys script in a folder of its own and give its log. A non-zero
# exit fails with what Yosys printed, which under -q is its error.
proc ::mapping::yosys {folder lines} {
    file mkdir $folder
    set script [file join $folder script.ys]
    set log [file join $folder yosys.log]
    set channel [open $script w]
    puts $channel [join $lines \n]
    close $channel
    file delete $log
    if {[catch {run [list -q -l $log -s $script]} output]} {
        error "yosys failed on $script: [string trim $output]"
    }
    return [slurp $log]
}

# Give the names of the cells of a Liberty file
proc ::mapping::library_cells {liberty} {
    set names {}
    foreach {- name} [regexp -all -inline {\mcell\s*\(\s*"?([^")\s]+)"?\s*\)} [slurp $liberty]] {
        lappend names $name
    }
    if {$names eq {}} {
        error "$liberty holds no cell"
    }
    return $names
}

# Give the cell types of a mapped netlist's top module with their counts.
# Yosys reads the netlist against the Liberty's cells, so an undefined type
# fails there, and a type that the netlist defines itself or that Yosys
# made fails here. A module that the netlist gives the name of a library
# cell replaces the Liberty's empty one, so any module but the top that
# is not empty fails too.
proc ::mapping::cells {netlist top liberty folder} {
    foreach path [list $netlist $liberty] {
        if {![file readable $path]} {
            error "$path cannot be read"
        }
    }
    set json [file join $folder netlist.json]
    file delete $json
    yosys $folder [list \
        "read_liberty -lib $liberty" \
        "read_verilog $netlist" \
        "hierarchy -check -top $top" \
        "write_json $json"]
    set modules [dict get [::json::json2dict [slurp $json]] modules]
    if {![dict exists $modules $top]} {
        error "$netlist has no module $top"
    }
    set library [library_cells $liberty]
    dict for {name module} $modules {
        if {$name ne $top && !([dict exists $module attributes blackbox] && [dict get $module attributes blackbox] != 0)} {
            error "$netlist defines the module $name, where only the library's cells may stand beside $top"
        }
    }
    set counts [dict create]
    dict for {instance cell} [dict get $modules $top cells] {
        set type [dict get $cell type]
        if {$type ni $library} {
            error "$netlist uses $type ($instance), which is not a cell of $liberty"
        }
        dict incr counts $type
    }
    if {[dict size $counts] == 0} {
        error "$netlist has no cell in $top"
    }
    return [lsort -stride 2 $counts]
}

# Prove a mapped netlist equal to its RTL. The cells' Verilog models give
# their functions, and Yosys's SAT solver proves that no input tells the two
# apart. A failed proof fails.
proc ::mapping::prove {rtl netlist top models folder} {
    foreach path [concat [list $rtl $netlist] $models] {
        if {![file readable $path]} {
            error "$path cannot be read"
        }
    }
    set log [yosys $folder [list \
        "read_verilog $rtl" \
        "proc" \
        "rename $top gold" \
        "read_verilog $models" \
        "read_verilog $netlist" \
        "rename $top gate" \
        "proc" \
        "miter -equiv -flatten -make_assert gold gate miter" \
        "hierarchy -top miter" \
        "sat -verify -prove-asserts -show-ports miter"]]
    if {![regexp {SAT proof finished - no model found: SUCCESS!} $log]} {
        error "the proof of $netlist against $rtl did not finish (see [file join $folder yosys.log])"
    }
    return proved
}

# Map the comparator again from the project's root
if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {::mapping::run [list -q -s designs/comparator/map.ys]} message]} {
        puts stderr "mapping: error: $message"
        exit 1
    }
}
