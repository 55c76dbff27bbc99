# Characteriser for the project's cells

# Index values are in the library's units, ns and pF. The bound floor, the
# search's top load, the ramp start and the margin are in seconds and farads,
# and the guessed drive resistance in ohms.
namespace eval ::char {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable settings {
        library jetra_sky130_tt_025C_1v80
        kit_lib sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib
        models sky130A/libs.tech/combined/sky130.lib.spice
        section tt
        options {method=gear reltol=1e-4}
        points 7
        first_slew 0.01
        first_load 0.0005
        share 0.01
        floor 0.5e-12
        passes 3
        search_passes 3
        search_loads 20
        search_top 10e-12
        guess_ohms 20e3
        step_divisor 400
        rerun_divisor 4
        start 20e-12
        margin 100e-12
        settle 10
    }
    variable results
    variable keys
    variable counts {simulated 0 cached 0}
}

foreach part {header function grid measure cache run liberty side verilog cells} {
    source [file join $::char::root char $part.tcl]
}

# Print a progress line
proc ::char::say {text} {
    puts "char: $text"
    flush stdout
}

# Give a setting
proc ::char::setting {key} {
    variable settings
    return [dict get $settings $key]
}

# Read a whole file
proc ::char::slurp {path} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

# Read the ports of a cell's netlist from its .subckt line.
proc ::char::ports {path cell} {
    foreach line [split [slurp $path] \n] {
        if {[regexp -nocase "^\\.subckt\\s+$cell\\s+(.*)\$" [string trim $line] -> ports]} {
            return $ports
        }
    }
    error "$path has no .subckt $cell"
}

# Format a value in seconds, farads or volts for a deck.
proc ::char::spice {value} {
    return [format %.6g $value]
}

################################################################
# Chains: one input pin, output pin and output edge of a cell

# Give the chains of a cell. Each holds what decides its decks.
proc ::char::chains {cell description header context} {
    set netlist [file join [dict get $context netlists] $cell.spice]
    if {![file readable $netlist]} {
        error "$cell has no netlist $netlist"
    }
    set ports [ports $netlist $cell]
    set voltages [::char::header::supplies $header]
    set vdd [::char::header::number $header nom_voltage]
    set inputs [dict get $description inputs]
    set found {}
    dict for {output function} [dict get $description outputs] {
        foreach arc [::char::function::arcs $function $inputs] {
            set pin [dict get $arc pin]
            set sense [dict get $arc sense]
            set states [dict get $arc states]
            if {$sense eq "non_unate"} {
                error "$cell: $pin to $output is non_unate, which is not characterised yet"
            }
            foreach out_edge {rise fall} {
                if {$sense eq "positive_unate"} {
                    set in_edge $out_edge
                } else {
                    set in_edge [expr {$out_edge eq "rise" ? "fall" : "rise"}]
                }
                foreach state $states {
                    lappend found [chain $cell $netlist $ports $pin $output $in_edge $out_edge $sense $state [llength $states] $voltages $vdd $header $context]
                }
            }
        }
    }
    return $found
}

# Give one chain. A chain of an arc with several sensitising side states
# names its state, and every chain names the table that it shares with the
# arc's other states.
proc ::char::chain {cell netlist ports pin output in_edge out_edge sense state count voltages vdd header context} {
    # Supplies and side inputs
    set sources {}
    foreach port $ports {
        set node [string tolower $port]
        if {$port eq $pin || $port eq $output} {
            continue
        }
        if {[dict exists $state $port]} {
            lappend sources "vside_$node $node 0 [spice [expr {[dict get $state $port] * $vdd}]]"
        } elseif {[dict exists $voltages $port]} {
            lappend sources "vsupply_$node $node 0 [dict get $voltages $port]"
        } else {
            error "$cell: port $port is no pin, side input or supply"
        }
    }

    set start [expr {$in_edge eq "rise" ? 0 : $vdd}]
    set map [list \
        @CELL@ $cell @INPUT@ $pin @OUTPUT@ $output \
        @INPUT_EDGE@ $in_edge @OUTPUT_EDGE@ $out_edge \
        @MODELS@ [dict get $context models] @SECTION@ [setting section] \
        @TEMPERATURE@ [::char::header::number $header nom_temperature] \
        @OPTIONS@ [setting options] \
        @SOURCES@ [join $sources \n] \
        @INPUT_NODE@ [string tolower $pin] @INPUT_START@ [spice $start] \
        @PORTS@ [string tolower $ports] @OUTPUT_NODE@ [string tolower $output]]
    set template [string map $map [dict get $context template]]
    set digest [::char::cache::key [list $template [slurp $netlist] [dict get $context spiceinit] \
        [dict get $context version] [dict get $context simulator] [dict get $context kit]]]

    set levels [list \
        [::char::header::fraction $header input_threshold_pct_$in_edge] \
        [::char::header::fraction $header output_threshold_pct_$out_edge] \
        [::char::header::fraction $header slew_lower_threshold_pct_$out_edge] \
        [::char::header::fraction $header slew_upper_threshold_pct_$out_edge]]
    set ramp_share [expr {[::char::header::number $header slew_derate_from_library] / \
        ([::char::header::fraction $header slew_upper_threshold_pct_$in_edge] - [::char::header::fraction $header slew_lower_threshold_pct_$in_edge])}]

    set table "$cell $pin $in_edge $output $out_edge"
    set name $table
    set folder "$cell/$pin-$output-$out_edge"
    if {$count > 1} {
        set held [lmap {port level} $state {string cat $port = $level}]
        append name " at [join $held { }]"
        append folder "-[join $held -]"
    }
    return [dict create \
        name $name table $table folder $folder state $state \
        cell $cell pin $pin output $output in_edge $in_edge out_edge $out_edge sense $sense \
        netlist $netlist template $template digest $digest levels $levels ramp_share $ramp_share vdd $vdd]
}

################################################################
# Points: one transient of a chain at a slew and load

# Give the ngspice lines of a point. slew is in library time units, load in
# library capacitance units. The stop time and the maximum step follow from
# the input ramp and the load's time constant with the estimated drive
# resistance, so no transient is left to ngspice's default step.
proc ::char::lines {chain slew load ohms divisor context} {
    set seconds [expr {$slew * [dict get $context seconds]}]
    set farads [expr {$load * [dict get $context farads]}]
    set vdd [dict get $chain vdd]
    set ramp [expr {$seconds * [dict get $chain ramp_share]}]
    set tau [expr {$ohms * $farads}]
    set begin [setting start]
    set end [expr {$begin + $ramp}]
    set stop [expr {$end + [setting settle] * $tau + [setting margin]}]
    set step [expr {($ramp + 4 * $tau) / $divisor}]
    if {[dict get $chain in_edge] eq "rise"} {
        set wave "0 0 [spice $begin] 0 [spice $end] [spice $vdd]"
    } else {
        set wave "0 [spice $vdd] [spice $begin] [spice $vdd] [spice $end] 0"
    }
    set id "$slew:$load"
    set result [list \
        "echo \"jetra begin $id\"" \
        "alter @vin\[pwl\] = \[ $wave \]" \
        "alter cload c=[spice $farads]" \
        "tran [spice $step] [spice $stop] 0 [spice $step]"]
    lappend result {*}[::char::measure::lines $id \
        [string tolower [dict get $chain pin]] [string tolower [dict get $chain output]] vin \
        [list [dict get $chain in_edge] [dict get $chain out_edge]] [dict get $chain levels] $vdd \
        [spice $begin] [spice $stop]]
    lappend result "destroy all"
    return $result
}

# Give the cache key of a point. It holds both step settings, so a point
# that needed the second one is found again without a rerun.
proc ::char::key {chain slew load ohms context} {
    variable keys
    set first [lines $chain $slew $load $ohms [setting step_divisor] $context]
    set second [lines $chain $slew $load $ohms [expr {[setting step_divisor] * [setting rerun_divisor]}] $context]
    set parts [list [dict get $chain digest] [join $first \n] [join $second \n]]
    if {![info exists keys($parts)]} {
        set keys($parts) [::char::cache::key $parts]
    }
    return $keys($parts)
}

# Give the measured entries of a point that has been simulated.
proc ::char::entries {chain slew load ohms context} {
    variable results
    set key [key $chain $slew $load $ohms $context]
    if {![info exists results($key)]} {
        error "[dict get $chain name] at slew $slew, load $load was not simulated"
    }
    return $results($key)
}

# Give the entries of a table point: each quantity's largest value over the
# side states of the table's chains. Each quantity takes its own slowest
# state, so a table never holds a state faster than another one allows.
proc ::char::slowest {measured} {
    if {[llength $measured] == 0} {
        error "a table point has no measured side state"
    }
    set quantities [lsort [dict keys [lindex $measured 0]]]
    set result [dict create]
    foreach entries $measured {
        if {[lsort [dict keys $entries]] ne $quantities} {
            error "side states measured [lsort [dict keys $entries]] against $quantities"
        }
        dict for {quantity value} $entries {
            if {![::char::liberty::decimal $value]} {
                error "side state measured $quantity as '$value', which is not a number"
            }
            if {![dict exists $result $quantity] || $value > [dict get $result $quantity]} {
                dict set result $quantity $value
            }
        }
    }
    return $result
}

# Give the entries of a table point from the chains of its side states.
proc ::char::point {group ohms slew load context} {
    set measured {}
    foreach chain $group {
        lappend measured [entries $chain $slew $load [dict get $ohms [dict get $chain name]] $context]
    }
    return [slowest $measured]
}

# Give the chains grouped by the table that they share, in their order.
proc ::char::groups {chains} {
    set groups [dict create]
    foreach chain $chains {
        dict lappend groups [dict get $chain table] $chain
    }
    return $groups
}

# Simulate every request {chain slew load ohms} that the cache lacks. Each
# chain's points go into one deck, run as one ngspice process. Points whose
# transient aborts run once more with the smaller step, and a point that
# fails then stops the characteriser with its name.
proc ::char::simulate {requests label stage context} {
    variable results
    variable counts
    set started [clock milliseconds]

    # Gather what the cache lacks
    set wanted [dict create]
    set chains [dict create]
    foreach request $requests {
        lassign $request chain slew load ohms
        set key [key $chain $slew $load $ohms $context]
        if {[info exists results($key)] || [dict exists $wanted $key]} {
            continue
        }
        set stored [::char::cache::get [dict get $context cache] $key]
        if {$stored ne ""} {
            set results($key) [::char::measure::entries [dict get $stored values] [dict get $chain in_edge] [dict get $chain vdd] [dict get $context derate]]
            dict incr counts cached
            continue
        }
        dict set wanted $key $request
        dict set chains [dict get $chain name] $chain
    }
    set count [dict size $wanted]
    say "$label: [llength $requests] points, $count to simulate in [dict size $chains] decks"
    if {$count == 0} {
        return
    }
    if {[dict get $context cached_only]} {
        error "$label: $count points are not in the cache, and -cached-only was given"
    }

    # Run the first setting, then rerun what aborted
    set rerun [run_decks $wanted $stage [setting step_divisor] $context]
    if {[dict size $rerun] > 0} {
        say "$label: [dict size $rerun] points aborted, running them again with a smaller step"
        set again [run_decks $rerun "$stage-rerun" [expr {[setting step_divisor] * [setting rerun_divisor]}] $context]
        if {[dict size $again] > 0} {
            set request [lindex [dict values $again] 0]
            lassign $request chain slew load
            error "[dict get $chain name] at slew $slew, load $load: ngspice aborted with both step settings"
        }
    }
    dict incr counts simulated $count
    say "$label: done in [format %.1f [expr {([clock milliseconds] - $started) / 1000.0}]] s"
}

# Run one deck for each chain of the wanted points with one step divisor.
# Gives the points that aborted.
proc ::char::run_decks {wanted stage divisor context} {
    variable results
    variable root
    dict for {key request} $wanted {
        lassign $request chain slew load ohms
        set name [dict get $chain name]
        set chains($name) $chain
        lappend keys($name) $key
        lappend ids($name) "$slew:$load"
        lappend text($name) {*}[lines $chain $slew $load $ohms $divisor $context]
    }

    # Write each deck in its own run folder
    set jobs {}
    foreach name [lsort [array names chains]] {
        set chain $chains($name)
        set folder [file join [dict get $context runs] [dict get $chain folder] $stage]
        file delete -force $folder
        file mkdir $folder
        set channel [open [file join $folder deck.sp] w]
        puts -nonewline $channel [string map [list @NETLIST@ [dict get $chain netlist] @POINTS@ [join $text($name) \n]] [dict get $chain template]]
        close $channel
        set channel [open [file join $folder .spiceinit] w]
        puts -nonewline $channel [dict get $context spiceinit]
        close $channel
        set folders($name) $folder
        lappend jobs [dict create folder $folder deck deck.sp name $name]
    }
    set status [::char::run::batch $jobs [dict get $context workers]]

    # Read each log
    set aborted [dict create]
    foreach name [lsort [array names chains]] {
        set chain $chains($name)
        set log [file join $folders($name) deck.log]
        if {![file exists $log]} {
            error "$name: ngspice left no log in $folders($name)"
        }
        set parsed [::char::measure::parse [slurp $log] $ids($name)]
        set lost 0
        foreach key $keys($name) id $ids($name) {
            lassign [dict get $parsed $id] outcome values why
            lassign [split $id :] slew load
            switch -- $outcome {
                ok {
                    if {[catch {::char::measure::entries $values [dict get $chain in_edge] [dict get $chain vdd] [dict get $context derate]} entries]} {
                        error "$name at slew $slew, load $load: $entries (see $log)"
                    }
                    set results($key) $entries
                    ::char::cache::put [dict get $context cache] $key [dict create stage $stage divisor $divisor values $values]
                }
                aborted {
                    dict set aborted $key [dict get $wanted $key]
                    incr lost
                }
                default {
                    error "$name at slew $slew, load $load: $why (see $log)"
                }
            }
        }
        if {[dict get $status $name] != 0 && $lost == 0} {
            error "$name: ngspice exited with status [dict get $status $name] (see $log)"
        }
    }
    return $aborted
}

################################################################
# max_capacitance

# Narrow the bracket around the load at which the worst transition first
# exceeds limit. measure is a command that is called with a list of loads
# and the pass number and gives the worst transition at each. Each pass
# takes count loads between the bracket's ends, in geometric steps, and the
# first pass also takes the ends themselves. Gives {low high}: the largest
# load found within the limit and the smallest found above it.
proc ::char::narrow {low high count passes measure limit} {
    for {set pass 1} {$pass <= $passes} {incr pass} {
        set loads [lrange [::char::grid::geometric $low $high [expr {$count + 2}]] 1 end-1]
        if {$pass == 1} {
            set loads [concat [list $low] $loads [list $high]]
        }
        set worst [{*}$measure $loads $pass]
        if {[llength $worst] != [llength $loads]} {
            error "the search measured [llength $worst] transitions for [llength $loads] loads"
        }
        set below $low
        set above $high
        foreach load $loads transition $worst {
            if {$transition > $limit} {
                set above $load
                break
            }
            set below $load
        }
        if {$pass == 1 && $above eq $low} {
            error "the transition at the lightest load, $low, already exceeds the limit"
        }
        if {$pass == 1 && $below eq $high} {
            error "the transition stays within the limit up to the heaviest load, $high"
        }
        set low $below
        set high $above
    }
    return [list $low $high]
}

# Find each output's max_capacitance: the largest load at which no chain of
# the output, at the first or the last grid slew, has a transition above
# default_max_transition. Gives the load in library units and, for each
# chain, the drive resistance that the last pass measured.
proc ::char::search {chains header context} {
    variable search
    set limit [expr {[::char::header::number $header default_max_transition] * [dict get $context seconds]}]
    set search [dict create \
        chains $chains context $context limit $limit \
        slews [list [setting first_slew] [::char::grid::number [::char::header::number $header default_max_transition]]] \
        ohms [dict create]]
    foreach chain $chains {
        dict set search ohms [dict get $chain name] [setting guess_ohms]
    }
    set top [::char::grid::number [expr {[setting search_top] / [dict get $context farads]}]]
    set cell [dict get [lindex $chains 0] cell]
    if {[catch {::char::narrow [setting first_load] $top [setting search_loads] [setting search_passes] ::char::worst $limit} bracket]} {
        error "$cell: max_capacitance: $bracket"
    }
    say "$cell: the transition reaches default_max_transition between [lindex $bracket 0] and [lindex $bracket 1]"
    return [list [lindex $bracket 0] [dict get $search ohms]]
}

# Simulate every chain of the search at both slews and the given loads, and
# give the worst transition at each load. Each chain's drive resistance is
# then taken from the fast slew at the first load above the limit, or the
# heaviest load, for the next pass's steps.
proc ::char::worst {loads pass} {
    variable search
    set context [dict get $search context]
    set chains [dict get $search chains]
    set ohms [dict get $search ohms]
    set requests {}
    foreach chain $chains {
        foreach slew [dict get $search slews] {
            foreach load $loads {
                lappend requests [list $chain $slew $load [dict get $ohms [dict get $chain name]]]
            }
        }
    }
    simulate $requests "[dict get [lindex $chains 0] cell] max_capacitance pass $pass" search$pass $context

    set worst {}
    foreach load $loads {
        set largest 0
        foreach chain $chains {
            foreach slew [dict get $search slews] {
                set transition [dict get [entries $chain $slew $load [dict get $ohms [dict get $chain name]] $context] transition]
                set largest [expr {max($largest, $transition)}]
            }
        }
        lappend worst $largest
    }

    # Estimate the drive resistance near the limit
    set limit [dict get $search limit]
    set at [lindex $loads end]
    foreach load $loads transition $worst {
        if {$transition > $limit} {
            set at $load
            break
        }
    }
    set farads [expr {$at * [dict get $context farads]}]
    foreach chain $chains {
        set name [dict get $chain name]
        set transition [dict get [entries $chain [lindex [dict get $search slews] 0] $at [dict get $ohms $name] $context] transition]
        set seconds [expr {$transition * [dict get $context derate]}]
        lassign [dict get $chain levels] - - lower upper
        if {[dict get $chain out_edge] eq "rise"} {
            set span [expr {log((1 - $lower) / (1 - $upper))}]
        } else {
            set span [expr {log($upper / $lower)}]
        }
        dict set search ohms $name [format %.3g [expr {$seconds / ($farads * $span)}]]
    }
    return $worst
}

################################################################
# Grids and their splitting

# Build each table's grid, then split intervals pass by pass. A table of
# several side states simulates each of them at every point and is split on
# their slowest. A grid that still splits in the last pass is checked once
# more, without splitting, so every table's remaining misses are measured.
# Gives for each table a dict of index1, index2, starting (the two indexes of
# the starting grid), done, passes, misses (the checks of the final grid
# outside the bound) and worst ({seconds fraction}, the largest miss and the
# largest share of its simulated value among them).
proc ::char::densify {chains maximum ohms header context} {
    set slews [::char::grid::geometric [setting first_slew] [::char::header::number $header default_max_transition] [setting points]]
    set loads [::char::grid::geometric [setting first_load] $maximum [setting points]]
    set groups [groups $chains]
    set grids [dict create]
    foreach table [dict keys $groups] {
        dict set grids $table [dict create index1 $slews index2 $loads starting [list $slews $loads] done 0 passes 0 misses 0 worst {0 0}]
    }
    set cell [dict get [lindex $chains 0] cell]

    for {set pass 1} {$pass <= [setting passes] + 1} {incr pass} {
        set final [expr {$pass > [setting passes]}]
        set requests {}
        set open {}
        dict for {table group} $groups {
            if {[dict get $grids $table done]} {
                continue
            }
            set index1 [dict get $grids $table index1]
            set index2 [dict get $grids $table index2]
            lappend open $table
            set wanted {}
            foreach x $index1 {
                foreach y $index2 {
                    lappend wanted [list $x $y]
                }
            }
            foreach check [::char::grid::checks $index1 $index2] {
                lappend wanted [lrange $check 3 4]
            }
            foreach chain $group {
                set resistance [dict get $ohms [dict get $chain name]]
                foreach point $wanted {
                    lappend requests [list $chain {*}$point $resistance]
                }
            }
        }
        if {$open eq {}} {
            break
        }
        simulate $requests [expr {$final ? "$cell final check" : "$cell grid pass $pass"}] grid$pass $context

        foreach table $open {
            set index1 [dict get $grids $table index1]
            set index2 [dict get $grids $table index2]
            set lookup [list ::char::lookup [dict get $groups $table] $ohms $context]
            lassign [::char::grid::splits $index1 $index2 $lookup {delay transition} [setting share] [setting floor]] slews_split loads_split misses
            if {!$final} {
                dict set grids $table passes $pass
            }
            set step [expr {$final ? "final check" : "pass $pass"}]
            if {$slews_split eq {} && $loads_split eq {}} {
                say "$table: $step: [llength $index1] x [llength $index2], every check within its bound"
                dict set grids $table done 1
                continue
            }

            # Find the worst miss in seconds and as a share of the simulated value
            foreach check [::char::grid::checks $index1 $index2] {
                lassign $check kind i j x y
                set points([list $kind $i $j]) [list $x $y]
            }
            set worst 0
            set share 0
            foreach miss $misses {
                lassign $miss kind i j quantity error
                set simulated [{*}$lookup {*}$points([list $kind $i $j]) $quantity]
                set worst [expr {max($worst, abs($error))}]
                set share [expr {max($share, abs($error / $simulated))}]
            }
            array unset points
            set text "[llength $misses] checks missed (worst [format %.2f [expr {$worst * 1e12}]] ps, [format %.2f [expr {$share * 100}]]%)"
            if {$final} {
                say "$table: $step: $text, and the grid stays [llength $index1] x [llength $index2]"
                dict set grids $table done 1
                dict set grids $table misses [llength $misses]
                dict set grids $table worst [list $worst $share]
                continue
            }
            set index1 [::char::grid::refine $index1 $slews_split]
            set index2 [::char::grid::refine $index2 $loads_split]
            say "$table: $step: $text, now [llength $index1] x [llength $index2]"
            dict set grids $table index1 $index1
            dict set grids $table index2 $index2
        }
    }
    return $grids
}

# Give one measured quantity of a table point, the slowest over the chains
# of its side states, for the splitting rule.
proc ::char::lookup {group ohms context slew load quantity} {
    return [dict get [point $group $ohms $slew $load $context] $quantity]
}

################################################################
# Main

# Characterise every cell and write the Liberty
proc ::char::main {arguments} {
    variable root
    variable cells
    variable counts
    set started [clock milliseconds]

    # Read the arguments
    set options [dict create -jobs "" -out "" -verilog "" -cache "" -runs "" -cells "" -cached-only 0]
    while {[llength $arguments] > 0} {
        set arguments [lassign $arguments option]
        switch -- $option {
            -cached-only { dict set options -cached-only 1 }
            -jobs - -out - -verilog - -cache - -runs - -cells {
                if {[llength $arguments] == 0} {
                    error "$option needs a value"
                }
                set arguments [lassign $arguments value]
                dict set options $option $value
            }
            default { error "unknown option $option; use -jobs N, -out FILE, -verilog DIR, -cache DIR, -runs DIR, -cells LIST or -cached-only" }
        }
    }
    set library [setting library]
    set out [dict get $options -out]
    if {$out eq ""} {
        set out [file join $root build lib $library.lib]
    }
    set models [dict get $options -verilog]
    if {$models eq ""} {
        set models [file join $root build verilog]
    }
    set workers [dict get $options -jobs]
    if {$workers eq ""} {
        set workers [exec nproc]
    }
    set chosen [dict get $options -cells]
    if {$chosen eq ""} {
        set chosen [dict keys $cells]
    }

    # Read the kit header and the tools
    if {![info exists ::env(PDK_ROOT)]} {
        error "PDK_ROOT is not set"
    }
    set kit [file join $::env(PDK_ROOT) [setting kit_lib]]
    say "reading the header of $kit"
    set header [::char::header::read $kit]
    set context [context $header [dict create workers $workers cached_only [dict get $options -cached-only]]]
    foreach key {cache runs} {
        if {[dict get $options -$key] ne ""} {
            dict set context $key [dict get $options -$key]
        }
    }

    # Characterise each cell
    set written {}
    set notes {}
    foreach cell $chosen {
        if {![dict exists $cells $cell]} {
            error "$cell is not a cell of char/cells.tcl"
        }
        set description [dict get $cells $cell]
        set chains [chains $cell $description $header $context]
        say "$cell: [llength $chains] chains for [dict size [groups $chains]] tables"
        lassign [search $chains $header $context] maximum ohms
        say "$cell: max_capacitance [format %.4g [expr {$maximum * [dict get $context farads] * 1e15}]] fF"
        set grids [densify $chains $maximum $ohms $header $context]
        lappend written [cell_data $cell $description $chains $grids $maximum $ohms $context notes]
    }

    # Write the library, its side table and the Verilog models
    set seconds [expr {([clock milliseconds] - $started) / 1000.0}]
    set comment [comment $library $kit $notes]
    set side [::char::side::path $out]
    set text [::char::liberty::text $library $header $written $comment]
    set side_text [::char::side::text $library $header $written [file tail $out] $text]
    set time_unit [string trim [dict get $header time_unit] {"}]
    set supplies [dict keys [::char::header::supplies $header]]
    set model_texts [lmap cell $written {::char::verilog::text $cell $library $time_unit $supplies}]
    write $out $text
    write $side $side_text
    foreach cell $written model_text $model_texts {
        write [file join $models [dict get $cell name].v] $model_text
    }
    say "wrote $out, $side and [llength $written] Verilog models in $models"
    say "[dict get $counts simulated] points simulated, [dict get $counts cached] from the cache, in [format %.1f $seconds] s"
}

# Write a file whole. It is renamed into place, so an error never leaves a
# partial file.
proc ::char::write {path text} {
    file mkdir [file dirname $path]
    set channel [open $path.part w]
    puts -nonewline $channel $text
    close $channel
    file rename -force $path.part $path
}

# Give what every deck and key of a run shares: the model and template
# texts, the tools' versions, the units and the folders. overrides replaces
# any of them.
proc ::char::context {header overrides} {
    variable root
    set context [dict create \
        models [file join $::env(PDK_ROOT) [setting models]] \
        template [slurp [file join $root char templates arc.sp]] \
        spiceinit [slurp [file join $root char templates spiceinit]] \
        version [exec ngspice --version] \
        simulator [::char::cache::files [list [auto_execok ngspice]]] \
        kit [::char::cache::files [kit_files]] \
        netlists [file join $root cells] \
        seconds [::char::header::seconds $header] \
        farads [::char::header::farads $header] \
        derate [::char::header::number $header slew_derate_from_library] \
        cache [file join $root build cache char] \
        runs [file join $root build run char] \
        workers 1 \
        cached_only 0]
    return [dict merge $context $overrides]
}

# Give the kit files that decide a simulation: the model library, the files
# that its section includes, and the kit's build record where it has one.
proc ::char::kit_files {} {
    set library [file join $::env(PDK_ROOT) [setting models]]
    set found [list $library]
    set inside 0
    foreach line [split [slurp $library] \n] {
        if {[regexp "^\\.lib\\s+[setting section]\\s*\$" $line]} {
            set inside 1
        } elseif {$inside && [regexp {^\.endl} $line]} {
            break
        } elseif {$inside && [regexp {^\.include\s+"?([^"\s]+)"?} $line -> path]} {
            lappend found [file join [file dirname $library] $path]
        }
    }
    if {!$inside} {
        error "$library has no section [setting section]"
    }
    set record [file join $::env(PDK_ROOT) sky130A .config nodeinfo.json]
    if {[file exists $record]} {
        lappend found $record
    }
    return $found
}

# Give a cell's Liberty data from its chains. A table of several side
# states holds their slowest at every point, and so do the pin capacitances.
# Each output also names the point of its Verilog delays, the middle point
# of the starting grid on each axis, which every table of the output holds.
# The side tables, under the key slew_10_90, hold each edge's 10-90 slews
# and tails with the indexes of its transition table.
proc ::char::cell_data {cell description chains grids maximum ohms context notesVar} {
    upvar 1 $notesVar notes
    set time [dict get $context seconds]
    set farads [dict get $context farads]
    set outputs [dict create]
    set inputs [dict create]
    set side [dict create]

    dict for {table group} [groups $chains] {
        set chain [lindex $group 0]
        set index1 [dict get $grids $table index1]
        set index2 [dict get $grids $table index2]
        set passes [dict get $grids $table passes]
        set misses [dict get $grids $table misses]
        lassign [dict get $grids $table worst] worst share
        set delays {}
        set transitions {}
        set slews {}
        set tails {}
        foreach x $index1 {
            set delay_row {}
            set transition_row {}
            set slew_row {}
            set tail_row {}
            foreach y $index2 {
                set entries [point $group $ohms $x $y $context]
                lappend delay_row [expr {[dict get $entries delay] / $time}]
                lappend transition_row [expr {[dict get $entries transition] / $time}]
                lappend slew_row [expr {[dict get $entries slew_10_90] / $time}]
                lappend tail_row [expr {[dict get $entries tail] / $time}]
            }
            lappend delays $delay_row
            lappend transitions $transition_row
            lappend slews $slew_row
            lappend tails $tail_row
        }
        set pin [dict get $chain pin]
        set output [dict get $chain output]
        set edge [dict get $chain out_edge]
        set key "$pin $output"
        dict set tables $key cell_$edge [list $index1 $index2 $delays]
        dict set tables $key ${edge}_transition [list $index1 $index2 $transitions]
        dict set side $output $pin ${edge}_transition [list $index1 $index2 $slews]
        dict set side $output $pin ${edge}_tail [list $index1 $index2 $tails]
        dict set senses $key [dict get $chain sense]
        lappend notes [format "%-26s %-3s %-3s %-4s %6d %5d %5d %5d %6d %6d %8.2f %6.2f" $cell $pin $output $edge [llength $group] \
            [llength $index1] [llength $index2] [expr {[llength $index1] * [llength $index2] - [setting points] ** 2}] $passes \
            $misses [expr {$worst * 1e12}] [expr {$share * 100}]]

        # State the middle point of the starting grid
        lassign [dict get $grids $table starting] starting1 starting2
        set slew [lindex $starting1 [expr {[llength $starting1] / 2}]]
        dict set stated $output [list $slew [lindex $starting2 [expr {[llength $starting2] / 2}]]]

        # Take the pin capacitance at that slew and the lightest load
        set entries [point $group $ohms $slew [lindex $index2 0] $context]
        set capacitance [expr {[dict get $entries capacitance] / $farads}]
        set in_edge [dict get $chain in_edge]
        if {[dict exists $inputs $pin $in_edge]} {
            error "$cell: two tables give the $in_edge capacitance of $pin"
        }
        dict set inputs $pin $in_edge $capacitance
    }

    foreach pin [dict get $description inputs] {
        if {![dict exists $inputs $pin rise] || ![dict exists $inputs $pin fall]} {
            error "$cell: pin $pin has no measured rise and fall capacitance"
        }
    }
    dict for {output function} [dict get $description outputs] {
        set timings {}
        foreach pin [dict get $description inputs] {
            if {[dict exists $tables "$pin $output"]} {
                lappend timings [dict create related_pin $pin timing_sense [dict get $senses "$pin $output"] tables [dict get $tables "$pin $output"]]
            }
        }
        dict set outputs $output [dict create function $function max_capacitance $maximum timings $timings stated [dict get $stated $output]]
    }
    return [dict create name $cell ports [ports [file join [dict get $context netlists] $cell.spice] $cell] \
        inputs $inputs outputs $outputs slew_10_90 $side]
}

# Give the header comment of the library
proc ::char::comment {library kit notes} {
    set lines [list \
        "$library: NLDM timing of the project's own sky130 cells." \
        "Written by char/characterise.tcl from the project's ngspice runs. Do not edit." \
        "The header attributes are those of [file tail $kit], written unchanged." \
        "" \
        "Each table starts on a [setting points] x [setting points] grid, geometric in input_net_transition from" \
        "[setting first_slew] ns to default_max_transition and in total_output_net_capacitance from" \
        "[setting first_load] pF to max_capacitance. Intervals whose midpoints miss bilinear" \
        "interpolation by more than [expr {[setting share] * 100}]% or [expr {[setting floor] * 1e12}] ps are split, in at most [setting passes] passes." \
        "A grid that still split in the last pass is checked once more without splitting." \
        "States counts the sensitising side states of a table, which holds their slowest" \
        "at every point." \
        "Misses counts the checks of the written grid still outside that bound, and worst" \
        "gives the largest of them in ps and as a share of the simulated value." \
        "" \
        [format "%-26s %-3s %-3s %-4s %6s %5s %5s %5s %6s %6s %8s %6s" cell pin out edge states slews loads added passes misses "worst ps" "%"]]
    return [join [concat $lines $notes] \n]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {::char::main $argv} message]} {
        puts stderr "char: error: $message"
        exit 1
    }
}
