# CharLib peer configuration and comparison

namespace eval ::peer {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable settings {
        library jetra_sky130_tt_025C_1v80
        peer_library jetra_peer
        tolerance 1e-5
        listed 5.0
    }
}

# Read the characteriser's cells and grid once
if {[info commands ::char::setting] eq ""} {
    source [file join $::peer::root char characterise.tcl]
}
source [file join $::peer::root jetra liberty.tcl]
source [file join $::peer::root peer causes.tcl]

# Give a setting
proc ::peer::setting {name} {
    variable settings
    return [dict get $settings $name]
}

################################################################
# CharLib configuration

# Give the ports of a cell netlist's .subckt line
proc ::peer::ports {netlist cell} {
    set channel [open $netlist]
    set text [read $channel]
    close $channel
    if {![regexp -nocase -line "^\\.subckt\\s+$cell\\s+(.*)\$" $text -> ports]} {
        error "$netlist: no .subckt line for $cell"
    }
    return [string toupper [string trim $ports]]
}

# Give the wrapper netlist that ties a cell's wells to its rails. CharLib
# connects only its supply and ground nets and leaves other ports floating.
proc ::peer::wrapper {cell description netlist} {
    set ports [ports $netlist $cell]
    set outside [concat [dict get $description inputs] [dict keys [dict get $description outputs]] VPWR VGND]
    set inside [lmap port $ports {expr {$port eq "VNB" ? "VGND" : $port eq "VPB" ? "VPWR" : $port}}]
    return [join [list \
        "* $cell for CharLib, with VPB tied to VPWR and VNB to VGND" \
        ".include \"$netlist\"" \
        ".subckt ${cell}_peer $outside" \
        "xcell $inside $cell" \
        ".ends" ""] \n]
}

# Give CharLib's function of an output from its Liberty function
proc ::peer::function {output liberty} {
    return "$output=[string map {" " ""} $liberty]"
}

# Give the CharLib configuration for the cells of a Jetra library, on each
# cell's starting grid. CharLib's slew index is the whole ramp, so its slews
# are the Liberty's divided by the slew share.
proc ::peer::configuration {library cells models section wrappers} {
    set share [dict get $library share]
    set transition [dict get $library default_max_transition]
    if {$transition eq ""} {
        error "the Jetra library has no default_max_transition"
    }
    set seconds 1e-9
    set farads 1e-12
    set lines [list \
        "# CharLib configuration written by peer/peer.tcl. Do not edit." \
        "settings:" \
        "  lib_name: [setting peer_library]" \
        "  results_dir: results" \
        "  units: {time: ns, voltage: V, capacitive_load: pF}" \
        "  named_nodes:" \
        "    vdd: {name: VPWR, voltage: 1.8}" \
        "    vss: {name: VGND, voltage: 0}" \
        "  logic_thresholds: {low: 0.2, high: 0.8, high_to_low: 0.5, low_to_high: 0.5}" \
        "  temperature: 25" \
        "  cell_defaults:" \
        "    models: \[\"$models $section\"\]" \
        "    plots: none" \
        "cells:"]
    dict for {cell description} $cells {
        set outputs [dict get $description outputs]
        if {[dict size $outputs] != 1} {
            error "$cell: CharLib's grid is per cell, so a cell needs one output"
        }
        set output [lindex [dict keys $outputs] 0]
        if {![dict exists $library max_capacitance [list $cell $output]]} {
            error "$cell: the Jetra library has no max_capacitance on $output"
        }
        set maximum [dict get $library max_capacitance [list $cell $output]]
        set slews [::char::grid::geometric [::char::setting first_slew] \
            [::char::grid::number [expr {$transition / $seconds}]] [::char::setting points]]
        set loads [::char::grid::geometric [::char::setting first_load] \
            [::char::grid::number [expr {$maximum / $farads}]] [::char::setting points]]
        set ramps [lmap slew $slews {format %.9g [expr {$slew / $share}]}]
        lappend lines \
            "  [string toupper $cell]:" \
            "    netlist: [file join $wrappers $cell.spice]" \
            "    inputs: \[[join [dict get $description inputs] {, }]\]" \
            "    outputs: \[$output\]" \
            "    functions: \[\"[function $output [dict get $outputs $output]]\"\]" \
            "    slews: \[[join $ramps {, }]\]" \
            "    loads: \[[join $loads {, }]\]"
    }
    return [join $lines \n]\n
}

# Write the CharLib run folder (configuration, wrappers and .spiceinit) and
# the run's name, which the report gives
proc ::peer::write_run {folder library_path} {
    variable root
    if {![info exists ::env(PDK_ROOT)]} {
        error "PDK_ROOT is not set"
    }
    set models [file join $::env(PDK_ROOT) [::char::setting models]]
    if {![file readable $models]} {
        error "$models: cannot be read"
    }
    set library [::jetra::liberty::library $library_path]
    set run [file join $folder charlib]
    set wrappers [file normalize [file join $run cells]]
    file mkdir $wrappers
    dict for {cell description} $::char::cells {
        set netlist [file join $root cells $cell.spice]
        write [file join $wrappers $cell.spice] [wrapper $cell $description $netlist]
    }
    write [file join $run config.yml] \
        [configuration $library $::char::cells $models [::char::setting section] $wrappers]
    file copy -force [file join $root char templates spiceinit] [file join $run .spiceinit]
    write [file join $folder run.txt] "[run_name] on [exec nproc] cores\n"
    puts "peer: wrote [file join $run config.yml] for [dict size $::char::cells] cells"
}

# Write a file whole
proc ::peer::write {path text} {
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
}

################################################################
# Comparison

# Give the median of a list of numbers
proc ::peer::median {values} {
    set count [llength $values]
    if {$count == 0} {
        error "the median of no values"
    }
    set sorted [lsort -real $values]
    set middle [expr {$count / 2}]
    if {$count % 2} {
        return [lindex $sorted $middle]
    }
    return [expr {([lindex $sorted [expr {$middle - 1}]] + [lindex $sorted $middle]) / 2.0}]
}

# Give the position of the value of largest magnitude, the first of equals
proc ::peer::worst {values} {
    if {[llength $values] == 0} {
        error "the worst of no values"
    }
    set found 0
    set index 0
    foreach value $values {
        if {abs($value) > abs([lindex $values $found])} {
            set found $index
        }
        incr index
    }
    return $found
}

# Give the position of a value in an index, within the relative tolerance
proc ::peer::position {index value what} {
    set tolerance [setting tolerance]
    set position 0
    foreach entry $index {
        if {abs($entry - $value) <= $tolerance * abs($entry)} {
            return $position
        }
        incr position
    }
    error "$what [format %.6g $value] is not a point of Jetra's table"
}

# Compare the tables of the two libraries. Every table of each must be in
# the other, and every point of CharLib's must be a point of Jetra's. Gives
# a row a table, with the signed differences of CharLib from Jetra in
# percent of Jetra's magnitude and in seconds, their median and the worst
# by magnitude. A delay can be negative where a slow input meets a light
# load, so the share is of the magnitude, and a zero value fails.
proc ::peer::compare {jetra charlib} {
    set share [dict get $jetra share]
    set theirs [dict create]
    dict for {key table} [dict get $charlib tables] {
        dict set theirs [lreplace $key 0 0 [string tolower [lindex $key 0]]] $table
    }
    foreach key [dict keys $theirs] {
        if {![dict exists $jetra tables $key]} {
            error "CharLib gives $key, which Jetra's library does not"
        }
    }
    set rows {}
    dict for {key ours} [dict get $jetra tables] {
        if {![dict exists $theirs $key]} {
            error "CharLib's library has no table for $key"
        }
        set table [dict get $theirs $key]
        set shares {}
        set differences {}
        set points {}

        # CharLib's index_1 is the whole ramp
        foreach ramp [dict get $table index_1] row [dict get $table values] {
            set slew [expr {$ramp * $share}]
            set i [position [dict get $ours index_1] $slew "$key: the slew"]
            foreach load [dict get $table index_2] value $row {
                set j [position [dict get $ours index_2] $load "$key: the load"]
                set reference [lindex [dict get $ours values] $i $j]
                if {$reference == 0} {
                    error "$key: Jetra's value at [format %.6g $slew] s and [format %.6g $load] F is zero"
                }
                lappend shares [expr {100.0 * ($value - $reference) / abs($reference)}]
                lappend differences [expr {$value - $reference}]
                lappend points [list $slew $load]
            }
        }
        set found [worst $shares]
        lappend rows [dict create key $key points [llength $shares] \
            median [median $shares] worst [lindex $shares $found] \
            worst_seconds [lindex $differences $found] at [lindex $points $found]]
    }
    return $rows
}

################################################################
# Report

# Give the CPU and wall seconds that peer/timed.py wrote
proc ::peer::times {path} {
    if {![file readable $path]} {
        error "$path: cannot be read"
    }
    set channel [open $path]
    set text [string trim [read $channel]]
    close $channel
    if {![regexp {^cpu ([0-9.]+) wall ([0-9.]+)$} $text -> cpu wall]} {
        error "$path: '$text' is not a time line"
    }
    return [list $cpu $wall]
}

# Count the simulations of a characteriser's log. Jetra's last line gives
# its count, and CharLib prints a line for each run.
proc ::peer::simulations {path kind} {
    if {![file readable $path]} {
        error "$path: cannot be read"
    }
    set channel [open $path]
    set text [read $channel]
    close $channel
    switch -- $kind {
        jetra {
            if {![regexp {char: (\d+) points simulated, (\d+) from the cache} $text -> simulated cached]} {
                error "$path: holds no count of simulated points"
            }
            if {$cached != 0} {
                error "$path: $cached points came from the cache, so the CPU time is not of the whole run"
            }
            return $simulated
        }
        charlib {
            set count [regexp -all -line {^Running (delay|input_capacitance) } $text]
            if {$count == 0 || ![regexp {Results written to } $text]} {
                error "$path: CharLib ran nothing or wrote no library"
            }
            return $count
        }
    }
    error "unknown characteriser $kind"
}

# Give the arc text of a key
proc ::peer::arc {key} {
    lassign $key cell pin related edge quantity
    return "$related to $pin"
}

# Give the report's text
proc ::peer::report {rows costs run writer} {
    variable causes
    set listed [setting listed]
    set lines [list \
        "# CharLib peer comparison" \
        "" \
        "This report is written by \`make peer\` (peer/peer.tcl). Its libraries and times come from the run of $run, and the comparison that wrote it is that of $writer. Do not edit it by hand." \
        "" \
        "CharLib characterises the six cells of \`cells/\` with the same models, starting grid, thresholds and input ramp as Jetra's characteriser, and each of CharLib's table entries is compared with Jetra's entry at the same input slew and load. A difference is CharLib's value less Jetra's, as a share of the magnitude of Jetra's. Worst is the difference of largest magnitude, and the slew and load columns give its point. The comparison does not gate." \
        "" \
        "## Differences by table" \
        "" \
        "| cell | arc | output edge | table | points | median % | worst % | worst ps | at slew (ns) | at load (fF) |" \
        "|---|---|---|---|---:|---:|---:|---:|---:|---:|"]
    foreach row $rows {
        lassign [dict get $row key] cell pin related edge quantity
        lassign [dict get $row at] slew load
        lappend lines [format "| %s | %s | %s | %s | %d | %.2f | %.2f | %.2f | %.4g | %.4g |" \
            $cell [arc [dict get $row key]] $edge $quantity [dict get $row points] \
            [dict get $row median] [dict get $row worst] [expr {[dict get $row worst_seconds] * 1e12}] \
            [expr {$slew * 1e9}] [expr {$load * 1e15}]]
    }
    lappend lines "" "## CPU time" "" \
        "Each characteriser's CPU time is that of its process and every child, for the whole characterisation of the six cells. Jetra's run starts from an empty cache. A simulation is one transient or, for CharLib's input capacitance, one AC analysis." \
        "" \
        "| characteriser | simulations | CPU (s) | CPU a simulation (s) | wall (s) |" \
        "|---|---:|---:|---:|---:|"
    foreach name {Jetra CharLib} {
        lassign [dict get $costs $name] count cpu wall
        lappend lines [format "| %s | %d | %.0f | %.4g | %.0f |" $name $count $cpu [expr {$cpu / $count}] $wall]
    }
    lappend lines "" "## Differences over $listed%" ""
    set over 0
    foreach row $rows {
        if {abs([dict get $row worst]) <= $listed} {
            continue
        }
        incr over
        set key [dict get $row key]
        lassign $key cell pin related edge quantity
        set cause "Not explained yet."
        if {[dict exists $causes [list $cell $related $edge $quantity]]} {
            set cause [dict get $causes [list $cell $related $edge $quantity]]
        }
        lappend lines [format "- %s, %s, %s %s, worst %.2f%%. %s" $cell [arc $key] $edge $quantity [dict get $row worst] $cause]
    }
    if {$over == 0} {
        lappend lines "No table differs by more than $listed% at any point."
    }
    return [join $lines \n]\n
}

# Name the run by its commit, marked where the checkout has changes
proc ::peer::run_name {} {
    variable root
    if {[catch {exec git -C $root rev-parse --short HEAD} commit]} {
        error "the run needs a git checkout to be named: $commit"
    }
    set changes [exec git -C $root status --porcelain --untracked-files=no]
    if {$changes ne ""} {
        return "commit $commit with uncommitted changes"
    }
    return "commit $commit"
}

# Write the report of a peer folder
proc ::peer::write_report {folder} {
    set jetra [::jetra::liberty::library [file join $folder jetra [setting library].lib]]
    set charlib [::jetra::liberty::library [file join $folder charlib results [setting peer_library].lib]]
    set rows [compare $jetra $charlib]
    set costs [dict create]
    foreach {name kind} {Jetra jetra CharLib charlib} {
        dict set costs $name [list [simulations [file join $folder $kind.log] $kind] \
            {*}[times [file join $folder $kind.time]]]
    }
    set path [file join $folder run.txt]
    if {![file readable $path]} {
        error "$path: cannot be read"
    }
    set channel [open $path]
    set run [string trim [read $channel]]
    close $channel
    set path [file join $folder peer.md]
    write $path [report $rows $costs $run [run_name]]
    puts "peer: compared [llength $rows] tables, wrote $path"
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    set status [catch {
        lassign $argv command folder
        switch -- $command {
            config { ::peer::write_run $folder [file join $::peer::root lib [::peer::setting library].lib] }
            report { ::peer::write_report $folder }
            default { error "usage: tclsh peer/peer.tcl config|report FOLDER" }
        }
    } message]
    if {$status} {
        puts stderr "peer: error: $message"
        exit 1
    }
}
