# ngspice reference runs of the cases

namespace eval ::study::reference {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable settings {
        cases tests/cases
        start 20e-12
        step_edge 1e-15
        rerun_divisor 4
        levels_10_90 {0.1 0.9}
        levels_ideal {0.5 0.5 0.2 0.8}
        library lib/jetra_sky130_tt_025C_1v80.lib
    }

    # Analyses of each workload and kind. Every fragment of a deck shares one
    # transient, so the stop time and the maximum step are fixed here for the
    # workload and never sized from the batch. The step and ideal-source
    # runs take a tighter reltol, since their stubs settle in tens of
    # femtoseconds and nothing but the step control follows them there.
    variable analyses {
        met1 {
            stage {stop 10e-9 step 0.25e-12 options {method=gear reltol=1e-4}}
            step {stop 10e-9 step 1e-12 options {method=gear reltol=1e-6}}
            ideal {stop 10e-9 step 0.25e-12 options {method=gear reltol=1e-6}}
            playback {stop 10e-9 step 0.25e-12 options {method=gear reltol=1e-6}}
        }
        thesis018 {
            stage {stop 10e-9 step 0.25e-12 options {method=gear reltol=1e-4}}
            step {stop 10e-9 step 1e-12 options {method=gear reltol=1e-6}}
            ideal {stop 10e-9 step 0.25e-12 options {method=gear reltol=1e-6}}
            playback {stop 10e-9 step 0.25e-12 options {method=gear reltol=1e-6}}
        }
    }
    variable quantities {delay slew_10_90 slew_20_80}
    variable counts {simulated 0 cached 0 decks 0 seconds 0.0}
}

if {[info commands ::char::main] eq ""} {
    source [file join $::study::reference::root char characterise.tcl]
}
if {[info commands ::jetra::liberty::resistance] eq ""} {
    source [file join $::study::reference::root jetra liberty.tcl]
}

# Give a setting
proc ::study::reference::setting {name} {
    variable settings
    return [dict get $settings $name]
}

# Print a progress line
proc ::study::reference::say {text} {
    puts "study: $text"
    flush stdout
}

# Format a value for a deck
proc ::study::reference::spice {value} {
    return [format %.6g $value]
}

################################################################
# Cases

# Read a case list: one WORKLOAD/NAME a line, with # comments.
proc ::study::reference::listed {path} {
    if {![file readable $path]} {
        error "the case list $path cannot be read"
    }
    set names {}
    set number 0
    foreach line [split [::char::slurp $path] \n] {
        incr number
        set line [string trim [regsub {#.*$} $line ""]]
        if {$line eq ""} {
            continue
        }
        if {[llength $line] != 1 || [llength [file split $line]] != 2} {
            error "$path:$number: '$line' is not one WORKLOAD/NAME"
        }
        if {$line in $names} {
            error "$path:$number: $line is listed twice"
        }
        lappend names $line
    }
    if {$names eq {}} {
        error "$path lists no case"
    }
    return $names
}

# Give every committed case of the workloads, as WORKLOAD/NAME
proc ::study::reference::committed {folder} {
    variable analyses
    set names {}
    foreach workload [dict keys $analyses] {
        foreach path [lsort [glob -nocomplain -directory [file join $folder $workload] */case.tcl]] {
            lappend names $workload/[file tail [file dirname $path]]
        }
    }
    if {$names eq {}} {
        error "$folder holds no case of the workloads [join [dict keys $analyses] {, }]"
    }
    return $names
}

# Read one case: its description, its tree and its input slew in seconds.
# seconds is the library's time unit in seconds, which net.sdc uses.
proc ::study::reference::case {folder name seconds} {
    variable analyses
    set place [file join $folder $name]
    foreach file {case.tcl net.sp net.sdc} {
        if {![file readable [file join $place $file]]} {
            error "$name: $file is missing from $place"
        }
    }

    # Description
    set text [regsub -all -line {^#.*$} [::char::slurp [file join $place case.tcl]] ""]
    if {[catch {dict size $text}]} {
        error "$name: case.tcl is not a dict"
    }
    foreach key {workload driver receivers} {
        if {![dict exists $text $key]} {
            error "$name: case.tcl has no $key"
        }
    }
    set workload [dict get $text workload]
    if {![dict exists $analyses $workload]} {
        error "$name: case.tcl gives the unknown workload '$workload'; the workloads are [join [dict keys $analyses] {, }]"
    }
    set driver [dict get $text driver]
    foreach key {cell pin output side} {
        if {![dict exists $driver $key]} {
            error "$name: the driver in case.tcl has no $key"
        }
    }
    foreach receiver [dict get $text receivers] {
        foreach key {instance pin rise fall} {
            if {![dict exists $receiver $key]} {
                error "$name: a receiver in case.tcl has no $key"
            }
        }
        foreach edge {rise fall} {
            set value [dict get $receiver $edge]
            if {![string is double -strict $value] || $value < 0} {
                error "$name: [dict get $receiver instance] has the $edge capacitance '$value'"
            }
        }
    }

    # Tree, element by element
    set tree {}
    set number 0
    foreach line [split [::char::slurp [file join $place net.sp]] \n] {
        incr number
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "*"} {
            continue
        }
        if {[llength $line] != 4 || ![regexp -nocase {^[rc]\S+$} [lindex $line 0]]
            || ![string is double -strict [lindex $line 3]] || [lindex $line 3] <= 0} {
            error "$name: net.sp:$number: '$line' is no resistor or capacitor with a positive value"
        }
        lappend tree $line
    }
    if {$tree eq {}} {
        error "$name: net.sp holds no element"
    }

    # Input slew
    set slews {}
    foreach line [split [::char::slurp [file join $place net.sdc]] \n] {
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "#"} {
            continue
        }
        if {![regexp {^set_input_transition\s+(\S+)\s+\[get_ports in\]$} $line -> value]
            || ![string is double -strict $value] || $value <= 0} {
            error "$name: net.sdc has the line '$line', where it takes set_input_transition of a positive value on in"
        }
        lappend slews [expr {$value * $seconds}]
    }
    if {[llength $slews] != 1} {
        error "$name: net.sdc gives [llength $slews] input transitions"
    }
    return [dict create name $name workload $workload driver $driver \
        receivers [dict get $text receivers] tree $tree slew [lindex $slews 0]]
}

################################################################
# Fragments: one case, kind, edge and side state

# Give what every deck and key of a run shares
proc ::study::reference::context {header overrides} {
    variable root
    set supplies [dict create]
    set voltages [::char::header::supplies $header]
    foreach cell [dict keys $::char::cells] {
        set netlist [file join $root cells $cell.spice]
        foreach port [::char::ports $netlist $cell] {
            if {[dict exists $voltages $port]} {
                dict set supplies $port [dict get $voltages $port]
            }
        }
    }
    set context [dict create \
        header $header \
        models [file join $::env(PDK_ROOT) [::char::setting models]] \
        section [::char::setting section] \
        temperature [::char::header::number $header nom_temperature] \
        vdd [::char::header::number $header nom_voltage] \
        seconds [::char::header::seconds $header] \
        supplies $supplies \
        templates [dict create \
            stage [::char::slurp [file join $root study templates stage.sp]] \
            step [::char::slurp [file join $root study templates step.sp]] \
            ideal [::char::slurp [file join $root study templates ideal.sp]] \
            playback [::char::slurp [file join $root study templates playback.sp]]] \
        liberty [::jetra::liberty::library [file join $root [setting library]]] \
        spiceinit [::char::slurp [file join $root char templates spiceinit]] \
        version [exec ngspice --version] \
        simulator [::char::cache::files [list [auto_execok ngspice]]] \
        kit [::char::cache::files [::char::kit_files]] \
        netlists [file join $root cells] \
        cases [file join $root [setting cases]] \
        cache [file join $root build cache study] \
        runs [file join $root build run study] \
        out [file join $root build study reference] \
        workers 1 \
        cached_only 0]
    return [dict merge $context $overrides]
}

# Give the header of a kind's decks: its template with every line that the
# batch does not decide filled in
proc ::study::reference::header {kind workload context} {
    variable analyses
    set supplies [lmap {port volts} [dict get $context supplies] {
        string cat "vsupply_[string tolower $port] [string tolower $port] 0 $volts"
    }]
    set map [list \
        @MODELS@ [dict get $context models] @SECTION@ [dict get $context section] \
        @HEADER@ [expr {[dict exists $context bench] ? [dict get $context bench header] : ""}] \
        @TEMPERATURE@ [dict get $context temperature] \
        @OPTIONS@ [dict get $analyses $workload $kind options] \
        @SUPPLIES@ [join $supplies \n]]
    return [string map $map [dict get $context templates $kind]]
}

# Give the control lines of a kind's transient in a workload, at the first
# setting (1) or the second (2), whose maximum step is smaller
proc ::study::reference::analysis {kind workload setting} {
    variable analyses
    set values [dict get $analyses $workload $kind]
    set step [dict get $values step]
    if {$setting == 2} {
        set step [expr {$step / [setting rerun_divisor]}]
    } elseif {$setting != 1} {
        error "there is no step setting '$setting'"
    }
    return [list "tran [spice $step] [spice [dict get $values stop]] 0 [spice $step]"]
}

# Give the measures of one node: its delay from the trigger's crossing and
# its 10-90 and 20-80 slews, and the line that prints them. node is the
# node's name in net.sp, and probe and trigger are node paths in the deck.
proc ::study::reference::measures {id node probe trigger edges levels vdd} {
    lassign $edges in_edge out_edge
    lassign $levels in_level out_level lower upper
    set in_sense [string toupper $in_edge]=1
    set out_sense [string toupper $out_edge]=1
    lassign [setting levels_10_90] low high
    if {$out_edge eq "rise"} {
        set windows [list slew_10_90 $low $high slew_20_80 $lower $upper]
    } else {
        set windows [list slew_10_90 $high $low slew_20_80 $upper $lower]
    }
    set name "${id}_[string tolower $node]"
    set lines [list "meas tran ${name}_delay trig v($trigger) val=[spice [expr {$in_level * $vdd}]] $in_sense targ v($probe) val=[spice [expr {$out_level * $vdd}]] $out_sense"]
    set values "delay=\$&${name}_delay"
    foreach {quantity first second} $windows {
        lappend lines "meas tran ${name}_$quantity trig v($probe) val=[spice [expr {$first * $vdd}]] $out_sense targ v($probe) val=[spice [expr {$second * $vdd}]] $out_sense"
        append values " $quantity=\$&${name}_$quantity"
    }
    lappend lines "echo \"jetra node $id $node $values\""
    return $lines
}

# Give the node of each receiver pin, as net.sp names it
proc ::study::reference::sink_nodes {case} {
    return [lmap receiver [dict get $case receivers] {
        string cat [dict get $receiver instance] _ [dict get $receiver pin]
    }]
}

# Give the fragments of a case of the given kinds: a stage run for each
# output edge and sensitising side state of the driving arc, and a step
# run and an ideal-source run for each edge
proc ::study::reference::fragments {case context {kinds {stage step ideal}}} {
    set arc [arc $case]
    set found {}
    foreach edge {rise fall} {
        if {"stage" in $kinds} {
            set in_edge [in_edge $arc $edge]
            foreach state [dict get $arc states] {
                lappend found [stage $case $state $in_edge $edge $context]
            }
        }
        foreach kind {step ideal} {
            if {$kind in $kinds} {
                lappend found [$kind $case $edge $context]
            }
        }
    }
    return $found
}

# Give the input edge of an arc's output edge
proc ::study::reference::in_edge {arc edge} {
    if {[dict get $arc sense] eq "positive_unate"} {
        return $edge
    }
    return [expr {$edge eq "rise" ? "fall" : "rise"}]
}

# Give the driving arc of a case, as ::char::function::arcs gives it, with
# its pin, sense and sensitising side states
proc ::study::reference::arc {case} {
    set driver [dict get $case driver]
    set cell [dict get $driver cell]
    if {![dict exists $::char::cells $cell]} {
        error "[dict get $case name]: the driver $cell is not a cell of char/cells.tcl"
    }
    set description [dict get $::char::cells $cell]
    set output [dict get $driver output]
    if {![dict exists $description outputs $output]} {
        error "[dict get $case name]: $cell has no output $output"
    }
    set arc ""
    foreach candidate [::char::function::arcs [dict get $description outputs $output] [dict get $description inputs]] {
        if {[dict get $candidate pin] eq [dict get $driver pin]} {
            set arc $candidate
        }
    }
    if {$arc eq ""} {
        error "[dict get $case name]: $cell has no arc from [dict get $driver pin] to $output"
    }
    if {[dict get $arc sense] eq "non_unate"} {
        error "[dict get $case name]: the arc of $cell from [dict get $driver pin] to $output is non_unate"
    }
    return $arc
}

# Give the tree's lines with a capacitor at each receiver pin, of its
# capacitance for the edge
proc ::study::reference::loaded {case edge} {
    set lines [dict get $case tree]
    foreach receiver [dict get $case receivers] node [sink_nodes $case] {
        lappend lines "cpin_[string tolower $node] $node 0 [spice [dict get $receiver $edge]]"
    }
    return $lines
}

# Give the levels of a fragment's measures as fractions: the trigger's
# threshold, then the output's and its slew thresholds for the edge
proc ::study::reference::levels {header trigger edge} {
    return [list \
        [::char::header::fraction $header $trigger] \
        [::char::header::fraction $header output_threshold_pct_$edge] \
        [::char::header::fraction $header slew_lower_threshold_pct_$edge] \
        [::char::header::fraction $header slew_upper_threshold_pct_$edge]]
}

# Give a fragment's name in decks: its kind's letter and a digest of what
# it is, the same in every batch
proc ::study::reference::identity {kind name edge state} {
    return [dict get {stage c step s ideal i playback p} $kind][string range [::char::cache::key [list $kind $name $edge $state]] 0 11]
}

# Give the characteriser's input ramp of a case from time begin: its PWL
# points and the time at which it crosses the input threshold
proc ::study::reference::ramp {case in_edge begin context} {
    set header [dict get $context header]
    set vdd [dict get $context vdd]
    set share [expr {[::char::header::number $header slew_derate_from_library] / \
        ([::char::header::fraction $header slew_upper_threshold_pct_$in_edge] - [::char::header::fraction $header slew_lower_threshold_pct_$in_edge])}]
    set end [expr {$begin + [dict get $case slew] * $share}]
    set level [::char::header::fraction $header input_threshold_pct_$in_edge]
    if {$in_edge eq "rise"} {
        set wave "0 0 [spice $begin] 0 [spice $end] [spice $vdd]"
    } else {
        set wave "0 [spice $vdd] [spice $begin] [spice $vdd] [spice $end] 0"
        set level [expr {1.0 - $level}]
    }
    return [dict create wave $wave crossing [expr {$begin + $level * ($end - $begin)}]]
}

# Give the nodes and control lines of a stage or playback run: the driver
# pin and every sink, each measured from the input's threshold crossing
proc ::study::reference::stage_measures {case id in_edge edge context} {
    set levels [levels [dict get $context header] input_threshold_pct_$in_edge $edge]
    set nodes [concat [list driver_[dict get $case driver output]] [sink_nodes $case]]
    set control [list "echo \"jetra fragment $id\""]
    foreach node $nodes {
        lappend control {*}[measures $id $node x$id.[string tolower $node] x$id.in [list $in_edge $edge] $levels [dict get $context vdd]]
    }
    return [list $nodes $control]
}

# Write a study's report, and print its table rows through say, a command
# prefix
proc ::study::reference::publish {path lines say} {
    file mkdir [file dirname $path]
    ::char::write $path "[join $lines \n]\n"
    foreach line $lines {
        if {[string match "| *" $line]} {
            {*}$say $line
        }
    }
}

# Give the stage run of a case at one output edge and side state: the cell
# driven by the library's ramp, the tree and the receiver capacitors
proc ::study::reference::stage {case state in_edge edge context} {
    set vdd [dict get $context vdd]
    set name [dict get $case name]
    set driver [dict get $case driver]
    set cell [dict get $driver cell]
    set pin [dict get $driver pin]
    set output [dict get $driver output]
    set id [identity stage $name $edge $state]
    set netlist [file join [dict get $context netlists] $cell.spice]
    set ports [::char::ports $netlist $cell]
    set supplies [lmap port $ports {
        if {![dict exists [dict get $context supplies] $port]} continue
        string tolower $port
    }]

    # Cell, side inputs and supplies
    set held [lmap {port level} $state {string cat $port = $level}]
    set lines [list "* $name, output $edge[expr {$held eq {} ? {} : ", [join $held { }]"}]" \
        ".subckt $id $supplies" "vin in 0 pwl([dict get [ramp $case $in_edge [setting start] $context] wave])"]
    set connections {}
    set sides 0
    foreach port $ports {
        set node [string tolower $port]
        if {$port eq $pin} {
            lappend connections in
        } elseif {$port eq $output} {
            lappend connections driver_$node
        } elseif {[dict exists $state $port]} {
            lappend connections side_$node
            incr sides
            lappend lines "vside_$node side_$node 0 [spice [expr {[dict get $state $port] * $vdd}]]"
        } elseif {$node in $supplies} {
            lappend connections $node
        } else {
            error "$name: port $port of $cell is no pin, side input or supply"
        }
    }
    if {$sides != [dict size $state]} {
        error "$name: the side state $state names a port that $cell lacks"
    }
    lappend lines "xdriver $connections $cell"

    lappend lines {*}[loaded $case $edge] ".ends" "x$id $supplies $id"

    lassign [stage_measures $case $id $in_edge $edge $context] nodes control
    set texts [list [netlist_text $netlist]]

    # Include the sign-off bench's netlist in its place, which names the same cell
    if {[dict exists $context bench]} {
        set netlist [dict get $context bench netlist]
        lappend texts [netlist_text $netlist]
    }
    return [finish [dict create kind stage id $id case $name workload [dict get $case workload] \
        edge $edge state $state cell $cell netlist $netlist nodes $nodes lines $lines control $control] $texts $context]
}

# Give the step run of a case at one edge: the tree and the receiver
# capacitors, driven at the driver pin by a PWL edge of 1 fs. A zero-time
# PULSE would rise over the analysis step instead.
proc ::study::reference::step {case edge context} {
    set header [dict get $context header]
    set vdd [dict get $context vdd]
    set name [dict get $case name]
    set output [dict get $case driver output]
    set id [identity step $name $edge {}]
    set begin [setting start]
    set end [expr {$begin + [setting step_edge]}]
    if {$edge eq "rise"} {
        set wave "0 0 [format %.10g $begin] 0 [format %.10g $end] [spice $vdd]"
    } else {
        set wave "0 [spice $vdd] [format %.10g $begin] [spice $vdd] [format %.10g $end] 0"
    }
    set source driver_$output
    set lines [list "* $name, step $edge" ".subckt $id" "vstep $source 0 pwl($wave)"]
    lappend lines {*}[loaded $case $edge] ".ends" "x$id $id"

    # Measures at every sink from the step's own crossing
    set levels [levels $header output_threshold_pct_$edge $edge]
    set nodes [sink_nodes $case]
    set control [list "echo \"jetra fragment $id\""]
    foreach node $nodes {
        lappend control {*}[measures $id $node x$id.[string tolower $node] x$id.[string tolower $source] [list $edge $edge] $levels $vdd]
    }
    return [finish [dict create kind step id $id case $name workload [dict get $case workload] \
        edge $edge state {} cell "" netlist "" nodes $nodes lines $lines control $control] {} $context]
}

# Give the ideal source of a case at one output edge, as the deck writes
# it: Rd is the slope of the edge's transition table against load at the
# table's slew nearest the case's input slew, over ln 4, and tr is the
# input slew over ln 4, the exponential of the same 20-80 time
proc ::study::reference::ideal_source {case edge context} {
    set driver [dict get $case driver]
    set ohms [::jetra::liberty::resistance [dict get $context liberty tables] \
        [dict get $driver cell] [dict get $driver output] [dict get $driver pin] $edge [dict get $case slew]]
    return [dict create rd [spice $ohms] tr [spice [expr {[dict get $case slew] / log(4.0)}]]]
}

# Give the ideal-source run of a case at one edge: the tree and the
# receiver capacitors, driven through Rd by a rising exponential of unit
# swing. The network is linear, so the edge decides only Rd and the
# receivers' capacitances.
proc ::study::reference::ideal {case edge context} {
    set name [dict get $case name]
    set output [dict get $case driver output]
    set id [identity ideal $name $edge {}]
    set source [ideal_source $case $edge $context]
    set lines [list "* $name, ideal source $edge" ".subckt $id" \
        "vsource source 0 exp(0 1 [spice [setting start]] [dict get $source tr] 1 1)" \
        "rsource source driver_$output [dict get $source rd]"]
    lappend lines {*}[loaded $case $edge] ".ends" "x$id $id"

    # Measure at the driver pin and every sink from the source's crossing,
    # at fixed levels of the swing, since the run stands for either edge
    set levels [setting levels_ideal]
    set nodes [concat [list driver_$output] [sink_nodes $case]]
    set control [list "echo \"jetra fragment $id\""]
    foreach node $nodes {
        lappend control {*}[measures $id $node x$id.[string tolower $node] x$id.source {rise rise} $levels 1.0]
    }
    return [finish [dict create kind ideal id $id case $name workload [dict get $case workload] \
        edge $edge state {} cell "" netlist "" nodes $nodes lines $lines control $control source $source] {} $context]
}

# Give the playback run of a case at one output edge: the tree and the
# receiver capacitors, driven through Rd by the fitted source, an
# exponential of tr that starts t0 after the input's threshold crossing.
# The stage run's input ramp is kept as the measures' trigger. source is a
# dict of rd, tr and t0 in ohms and seconds, and label names the fit.
proc ::study::reference::playback {case in_edge edge source label context} {
    set vdd [dict get $context vdd]
    set name [dict get $case name]
    set output [dict get $case driver output]
    set id [identity playback $name $edge $label]
    foreach key {rd tr t0} {
        if {![dict exists $source $key] || ![string is double -strict [dict get $source $key]]} {
            error "$name $edge $label: the fitted source has no number for $key"
        }
    }
    if {!([dict get $source rd] > 0.0) || [dict get $source tr] < 0.0} {
        error "$name $edge $label: the fitted source has Rd [dict get $source rd] ohm and tr [dict get $source tr] s"
    }

    # Start the ramp late enough that the source starts after the deck's start
    set begin [setting start]
    set crossing [dict get [ramp $case $in_edge $begin $context] crossing]
    set start [expr {$crossing + [dict get $source t0]}]
    if {$start < [setting start]} {
        set begin [expr {$begin + [setting start] - $start}]
    }
    set ramp [ramp $case $in_edge $begin $context]
    set start [expr {[dict get $ramp crossing] + [dict get $source t0]}]

    # Source: an exponential, or a step of the step runs' edge where tr is zero
    lassign [expr {$edge eq "rise" ? [list 0 $vdd] : [list $vdd 0]}] from to
    if {[dict get $source tr] == 0.0} {
        set wave "vsource source 0 pwl(0 $from [format %.10g $start] $from [format %.10g [expr {$start + [setting step_edge]}]] $to)"
    } else {
        set wave "vsource source 0 exp($from $to [format %.10g $start] [spice [dict get $source tr]] 1 1)"
    }
    set lines [list "* $name, playback $edge, $label" ".subckt $id" "vin in 0 pwl([dict get $ramp wave])" $wave \
        "rsource source driver_$output [spice [dict get $source rd]]"]
    lappend lines {*}[loaded $case $edge] ".ends" "x$id $id"

    lassign [stage_measures $case $id $in_edge $edge $context] nodes control
    return [finish [dict create kind playback id $id case $name workload [dict get $case workload] \
        edge $edge state $label cell "" netlist "" nodes $nodes lines $lines control $control source $source] {} $context]
}

# Give a netlist's text for a key
proc ::study::reference::netlist_text {path} {
    if {![file readable $path]} {
        error "the netlist $path cannot be read"
    }
    return [::char::slurp $path]
}

# Add a fragment's cache key: the SHA-256 of every line that it contributes
# under both step settings, its deck header, the texts given, .spiceinit
# and the simulator. A stage run adds the model files.
proc ::study::reference::finish {fragment texts context} {
    set kind [dict get $fragment kind]
    set workload [dict get $fragment workload]
    set parts [list $kind [header $kind $workload $context] \
        [join [dict get $fragment lines] \n] [join [dict get $fragment control] \n] \
        [join [analysis $kind $workload 1] \n] [join [analysis $kind $workload 2] \n] \
        [dict get $context spiceinit] [dict get $context version] [dict get $context simulator] {*}$texts]
    if {$kind eq "stage"} {
        lappend parts [dict get $context kit]
    }
    dict set fragment key [::char::cache::key $parts]
    return $fragment
}

################################################################
# Decks

# Give the analysis of a fragment's kind and workload. Fragments whose
# analyses are the same can share a deck.
proc ::study::reference::settings {fragment} {
    variable analyses
    return [dict get $analyses [dict get $fragment workload] [dict get $fragment kind]]
}

# Write one deck of fragments of one kind and analysis at a setting into
# its own run folder, and give its job
proc ::study::reference::deck {folder fragments setting context} {
    set first [lindex $fragments 0]
    set kind [dict get $first kind]
    set workload [dict get $first workload]
    set netlists {}
    set lines {}
    set control {}
    foreach fragment $fragments {
        if {[dict get $fragment kind] ne $kind || [settings $fragment] ne [settings $first]} {
            error "a deck mixes [dict get $fragment kind] runs of [dict get $fragment workload] with $kind runs of $workload"
        }
        if {[dict get $fragment netlist] ne "" && [dict get $fragment netlist] ni $netlists} {
            lappend netlists [dict get $fragment netlist]
        }
        lappend lines {*}[dict get $fragment lines] ""
        lappend control {*}[dict get $fragment control]
    }
    set map [list \
        @TITLE@ "[llength $fragments] $kind runs at step setting $setting" \
        @NETLISTS@ [join [lmap path [lsort $netlists] {string cat ".include \"$path\""}] \n] \
        @FRAGMENTS@ [join $lines \n] \
        @ANALYSIS@ [join [concat [list "echo \"jetra analysis\""] [analysis $kind $workload $setting]] \n] \
        @MEASURES@ [join $control \n]]
    file delete -force $folder
    file mkdir $folder
    ::char::write [file join $folder deck.sp] [string map $map [header $kind $workload $context]]
    ::char::write [file join $folder .spiceinit] [dict get $context spiceinit]
    return [dict create folder $folder deck deck.sp name [file tail $folder]]
}

# Read a deck's log. Gives {aborted} when the transient aborted, or
# {ok RESULTS} with RESULTS a dict from each fragment's id to a dict from
# each node to its quantities. A failed measure, an error line, a missing
# or repeated node and a value that is no number fail with the fragment
# named.
proc ::study::reference::parse {log fragments} {
    variable quantities
    set aborted $::char::measure::aborted
    set errors $::char::measure::errors
    set sections [dict create]
    set current ""
    set preamble ""
    set analysis ""
    foreach line [split $log \n] {
        if {[regexp {^jetra analysis\s*$} $line]} {
            set current ""
            set analysis 1
            continue
        }
        if {[regexp {^jetra fragment (\S+)\s*$} $line -> id]} {
            set current $id
            dict set sections $id {}
            continue
        }
        if {$current ne ""} {
            dict lappend sections $current $line
        } elseif {$analysis ne ""} {
            append analysis "$line\n"
        } else {
            append preamble "$line\n"
        }
    }
    if {$analysis eq ""} {
        error "ngspice never reached the analysis"
    }
    if {[regexp $aborted $analysis] || [regexp $aborted [join [dict values $sections] \n]]} {
        return [list aborted]
    }
    set before [lindex [regexp -nocase -inline $errors "$preamble$analysis"] 0]
    if {$before ne ""} {
        error "ngspice before the measures: [string trim $before]"
    }

    set results [dict create]
    foreach fragment $fragments {
        set id [dict get $fragment id]
        set what "[dict get $fragment case] [dict get $fragment kind] [dict get $fragment edge] ($id)"
        if {![dict exists $sections $id]} {
            error "$what: no output"
        }
        set text [join [dict get $sections $id] \n]
        set error [lindex [regexp -nocase -inline $errors $text] 0]
        if {$error ne ""} {
            error "$what: [string trim $error]"
        }
        set nodes [dict create]
        foreach line [dict get $sections $id] {
            if {![regexp {^jetra node (\S+) (\S+) (.*)$} $line -> owner node values]} {
                continue
            }
            if {$owner ne $id} {
                error "$what: a result line of $owner among its own"
            }
            if {[dict exists $nodes [string tolower $node]]} {
                error "$what: two results for $node"
            }
            set found [dict create]
            foreach quantity $quantities {
                if {![regexp "(?:^| )$quantity=(\\S*)" $values -> value] || ![string is double -strict $value]} {
                    error "$what: $node has no number for $quantity in '$line'"
                }
                dict set found $quantity $value
            }
            dict set nodes [string tolower $node] $found
        }
        dict set results $id [named $fragment $nodes $what]
    }
    return [list ok $results]
}

# Give a fragment's results keyed by its own node names, from results
# keyed by lower-case names. Every node that it measures must have a result
# and no other, and every slew must be positive.
proc ::study::reference::named {fragment nodes what} {
    variable quantities
    set named [dict create]
    foreach node [dict get $fragment nodes] {
        if {![dict exists $nodes [string tolower $node]]} {
            error "$what: no result for $node"
        }
        set values [dict get $nodes [string tolower $node]]
        foreach quantity $quantities {
            if {[catch {dict exists $values $quantity} present] || !$present || ![string is double -strict [dict get $values $quantity]]} {
                error "$what: $node has no number for $quantity"
            }
        }
        foreach quantity {slew_10_90 slew_20_80} {
            if {[dict get $values $quantity] <= 0} {
                error "$what: $node has the $quantity [dict get $values $quantity], where its edge crosses the levels out of order"
            }
        }
        dict set named $node $values
    }
    if {[dict size $nodes] != [llength [dict get $fragment nodes]]} {
        error "$what: results for nodes that it does not measure"
    }
    return $named
}

# Split fragments into at most count runs of equal size, in their order
proc ::study::reference::share {fragments count} {
    set total [llength $fragments]
    set count [expr {min($count, $total)}]
    set parts {}
    set begin 0
    for {set k 0} {$k < $count} {incr k} {
        set end [expr {($k + 1) * $total / $count}]
        lappend parts [lrange $fragments $begin [expr {$end - 1}]]
        set begin $end
    }
    return $parts
}

# Simulate every fragment that the cache lacks, and give a dict from each
# fragment's id to its results. Each kind and workload's fragments are
# shared out among the workers, one deck a worker. A deck whose transient
# aborts is split in halves at once until the aborting fragment is named.
# The other fragments run again at the first setting, and only that one at
# the second. A fragment that aborts at both stops the run with its name.
proc ::study::reference::simulate {fragments context} {
    variable counts
    set cache [dict get $context cache]
    set workers [dict get $context workers]
    if {![string is integer -strict $workers] || $workers < 1} {
        error "the number of workers is '$workers'; give a count of 1 or more"
    }
    set results [dict create]
    set groups [dict create]
    set seen [dict create]
    foreach fragment $fragments {
        set id [dict get $fragment id]
        if {[dict exists $seen $id]} {
            continue
        }
        dict set seen $id 1
        set stored [::char::cache::get $cache [dict get $fragment key]]
        if {$stored ne ""} {
            set what "the cache entry [dict get $fragment key] of [dict get $fragment case] [dict get $fragment kind] [dict get $fragment edge]"
            if {[catch {dict get $stored values} values] || [catch {
                dict map {node quantities} $values {set quantities}
            }]} {
                error "$what is garbled"
            }
            set lower [dict create]
            dict for {node quantities} $values {
                dict set lower [string tolower $node] $quantities
            }
            dict set results $id [named $fragment $lower $what]
            dict incr counts cached
            continue
        }
        dict lappend groups [list [dict get $fragment kind] [settings $fragment]] $fragment
    }
    set missing [tcl::mathop::+ 0 {*}[lmap members [dict values $groups] {llength $members}]]
    if {$missing > 0 && [dict get $context cached_only]} {
        error "$missing fragments are not in the cache [dict get $context cache]"
    }

    # Share each group among the workers
    set queue {}
    dict for {group members} $groups {
        set members [lsort -command [list apply {{a b} {
            string compare [dict get $a case]/[dict get $a edge]/[dict get $a id] [dict get $b case]/[dict get $b edge]/[dict get $b id]
        }}] $members]
        foreach part [share $members $workers] {
            lappend queue [list 1 $part]
        }
    }

    set round 0
    while {[llength $queue] > 0} {
        incr round
        set jobs {}
        set waiting [dict create]
        set number 0
        foreach item $queue {
            lassign $item setting part
            set first [lindex $part 0]
            set folder [file join [dict get $context runs] [format "%s-round%d-%02d" [dict get $first kind] $round [incr number]]]
            set job [deck $folder $part $setting $context]
            lappend jobs $job
            dict set waiting [dict get $job name] [list $setting $part $folder]
        }
        say "round $round: [llength $jobs] decks of [tcl::mathop::+ 0 {*}[lmap item $queue {llength [lindex $item 1]}]] fragments"
        set started [clock milliseconds]
        set status [::char::run::batch $jobs $workers]
        dict incr counts decks [llength $jobs]
        dict set counts seconds [expr {[dict get $counts seconds] + ([clock milliseconds] - $started) / 1000.0}]

        set queue {}
        dict for {name entry} $waiting {
            lassign $entry setting part folder
            set log [file join $folder deck.log]
            if {![file exists $log]} {
                error "$name: ngspice left no log in $folder"
            }
            if {[catch {parse [::char::slurp $log] $part} parsed]} {
                if {[dict get $status $name] != 0} {
                    error "$name: ngspice exited with status [dict get $status $name], and $parsed (see $log)"
                }
                error "$name: $parsed (see $log)"
            }
            if {[lindex $parsed 0] eq "aborted"} {
                if {$setting == 2} {
                    set fragment [lindex $part 0]
                    error "[dict get $fragment case] [dict get $fragment kind] [dict get $fragment edge] ([dict get $fragment id]): ngspice aborted with both step settings (see $log)"
                }
                if {[llength $part] == 1} {
                    set fragment [lindex $part 0]
                    say "[dict get $fragment case] [dict get $fragment kind] [dict get $fragment edge] aborted, running it at the second step setting"
                    lappend queue [list 2 $part]
                } else {
                    say "$name aborted, splitting its [llength $part] fragments in halves"
                    set half [expr {[llength $part] / 2}]
                    lappend queue [list 1 [lrange $part 0 [expr {$half - 1}]]] [list 1 [lrange $part $half end]]
                }
                continue
            }
            if {[dict get $status $name] != 0} {
                error "$name: ngspice exited with status [dict get $status $name] (see $log)"
            }
            dict for {id values} [lindex $parsed 1] {
                foreach fragment $part {
                    if {[dict get $fragment id] eq $id} {
                        ::char::cache::put $cache [dict get $fragment key] [dict create \
                            case [dict get $fragment case] kind [dict get $fragment kind] edge [dict get $fragment edge] \
                            state [dict get $fragment state] setting $setting batch [llength $part] values $values]
                    }
                }
                dict set results $id $values
                dict incr counts simulated
            }
        }
        say "round $round: done in [format %.1f [expr {([clock milliseconds] - $started) / 1000.0}]] s"
    }
    return $results
}

################################################################
# Results

# Give each node's quantities over the side states of a stage: each
# quantity takes its largest value, the rule by which the Liberty's tables
# hold the slowest state
proc ::study::reference::slowest {measured} {
    if {[llength $measured] == 0} {
        error "a stage has no measured side state"
    }
    set nodes [lsort [dict keys [lindex $measured 0]]]
    set result [dict create]
    foreach node $nodes {
        set states {}
        foreach values $measured {
            if {[lsort [dict keys $values]] ne $nodes} {
                error "side states measured the nodes [lsort [dict keys $values]] against $nodes"
            }
            lappend states [dict get $values $node]
        }
        dict set result $node [::char::slowest $states]
    }
    return $result
}

# Give a case's results from its fragments': for each edge, the stage's
# slowest side state, each state's own results, the step run, and the
# ideal-source run with its source
proc ::study::reference::assemble {case fragments results} {
    set found [dict create]
    foreach fragment $fragments {
        if {[dict get $fragment case] ne [dict get $case name]} {
            continue
        }
        set edge [dict get $fragment edge]
        set values [dict get $results [dict get $fragment id]]
        if {[dict get $fragment kind] eq "step"} {
            dict set found step $edge $values
        } elseif {[dict get $fragment kind] eq "ideal"} {
            dict set found ideal $edge $values
            dict set found sources $edge [dict get $fragment source]
        } else {
            set held [lmap {port level} [dict get $fragment state] {string cat $port = $level}]
            dict set found states $edge [join $held { }] $values
        }
    }
    foreach edge {rise fall} {
        dict set found stage $edge [slowest [dict values [dict get $found states $edge]]]
    }
    return $found
}

# Write a case's results as a dict after a comment line
proc ::study::reference::write {path name found} {
    set lines [list "# Reference runs of $name, written by study/reference.tcl. Do not edit."]
    foreach key {stage states step ideal} {
        lappend lines "$key {"
        dict for {edge values} [dict get $found $key] {
            lappend lines "    $edge {"
            if {$key eq "states"} {
                dict for {state nodes} $values {
                    lappend lines "        [list $state] {"
                    dict for {node quantities} $nodes {
                        lappend lines "            [list $node $quantities]"
                    }
                    lappend lines "        }"
                }
            } else {
                dict for {node quantities} $values {
                    lappend lines "        [list $node $quantities]"
                }
            }
            lappend lines "    }"
        }
        lappend lines "}"
    }
    lappend lines "sources {"
    dict for {edge source} [dict get $found sources] {
        lappend lines "    [list $edge $source]"
    }
    lappend lines "}"
    ::char::write $path "[join $lines \n]\n"
}

# Read a case's results that the runner wrote
proc ::study::reference::results {path} {
    if {![file readable $path]} {
        error "$path cannot be read; run the reference runs first"
    }
    set text [regsub -all -line {^#.*$} [::char::slurp $path] ""]
    if {[catch {dict size $text}] || [lsort [dict keys $text]] ne {ideal sources stage states step}} {
        error "$path is not a dict of stage, states, step, ideal and sources"
    }
    return $text
}

################################################################
# Main

# Run the reference runs of the listed cases, or of every committed case
proc ::study::reference::main {arguments} {
    variable root
    variable counts
    set started [clock milliseconds]
    set options [dict create -jobs "" -list "" -cache "" -runs "" -out "" -cases "" -cached-only 0]
    while {[llength $arguments] > 0} {
        set arguments [lassign $arguments option]
        if {$option eq "-cached-only"} {
            dict set options -cached-only 1
            continue
        }
        if {![dict exists $options $option]} {
            error "unknown option $option; use -jobs N, -list FILE, -cases DIR, -cache DIR, -runs DIR, -out DIR or -cached-only"
        }
        if {[llength $arguments] == 0} {
            error "$option needs a value"
        }
        set arguments [lassign $arguments value]
        dict set options $option $value
    }
    set workers [dict get $options -jobs]
    if {$workers eq ""} {
        set workers [exec nproc]
    }
    if {![info exists ::env(PDK_ROOT)]} {
        error "PDK_ROOT is not set"
    }
    set header [::char::header::read [file join $::env(PDK_ROOT) [::char::setting kit_lib]]]
    set overrides [dict create workers $workers cached_only [dict get $options -cached-only]]
    foreach key {cache runs out cases} {
        if {[dict get $options -$key] ne ""} {
            dict set overrides $key [file normalize [dict get $options -$key]]
        }
    }
    set context [context $header $overrides]
    set counts [dict create simulated 0 cached 0 decks 0 seconds 0.0]

    # Read the cases
    if {[dict get $options -list] ne ""} {
        set names [listed [dict get $options -list]]
    } else {
        set names [committed [dict get $context cases]]
    }
    set cases {}
    set fragments {}
    set sinks 0
    foreach name $names {
        set case [case [dict get $context cases] $name [dict get $context seconds]]
        lappend cases $case
        lappend fragments {*}[fragments $case $context]
        incr sinks [llength [dict get $case receivers]]
    }
    say "[llength $cases] cases, [llength $fragments] fragments, $workers workers"

    # Simulate and write each case's results
    set results [simulate $fragments $context]
    foreach case $cases {
        set found [assemble $case $fragments $results]
        write [file join [dict get $context out] [dict get $case name].tcl] [dict get $case name] $found
    }

    set kinds [lmap fragment $fragments {dict get $fragment kind}]
    set rows [list cases [llength $cases] sinks $sinks]
    foreach kind {stage step ideal} {
        lappend rows "$kind fragments" [llength [lsearch -all -exact $kinds $kind]]
    }
    lappend rows \
        simulated [dict get $counts simulated] cached [dict get $counts cached] \
        decks [dict get $counts decks] \
        "ngspice wall time" "[format %.1f [dict get $counts seconds]] s" \
        "whole run" "[format %.1f [expr {([clock milliseconds] - $started) / 1000.0}]] s"
    say "summary"
    foreach {label value} $rows {
        say [format "  %-18s %s" $label $value]
    }
    say "wrote [llength $cases] results into [dict get $context out]"
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {::study::reference::main $argv} message]} {
        puts stderr "study: error: $message"
        exit 1
    }
}
