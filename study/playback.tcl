# Driver-model playback against the transistor runs

namespace eval ::study::playback {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable settings {
        cases tests/cases
        results build/study/reference
        fit_cases tests/cases/fit
        fit_results build/study/fit
        report build/study/playback.md
        side lib/jetra_sky130_tt_025C_1v80.slew_10_90.tcl
        rules {slew tail}
        models {pi two_segment}
        floor 40e-12
    }

    # Bands of the report by the largest path resistance over Rd
    variable bands {{0 0.1} {0.1 0.3} {0.3 1} {1 3} {3 6} {6 10} {10 13} {13 16} {16 1e9}}
}

if {[info commands ::study::ideal::main] eq ""} {
    source [file join $::study::playback::root study ideal.tcl]
}

# Give a setting
proc ::study::playback::setting {name} {
    variable settings
    return [dict get $settings $name]
}

# Print a progress line
proc ::study::playback::say {text} {
    puts "playback: $text"
    flush stdout
}

################################################################
# Fits

# Give the calculator's tables: the Liberty's and the side table's, which
# must have been written with it
proc ::study::playback::tables {context} {
    variable root
    set liberty [dict get $context liberty]
    return [dict merge [dict get $liberty tables] [::jetra::side::open [file join $root [setting side]] $liberty]]
}

# Give a net's tree at an edge and its moments: the driver pin's, the
# tree's and every node's. net is what ::study::ideal::net gives.
proc ::study::playback::net_moments {net edge} {
    lassign $net name record pins
    set tree [::jetra::tree::build $name $record $pins $edge]
    set moments [::jetra::moments::compute $tree]
    return [list [dict get $moments [dict get $tree root]] $tree $moments]
}

# Give a case's fits at each edge, rule and pin model, as a dict keyed
# {edge rule model}, each the fit of ::jetra::driver::fit with the input
# edge, the path resistance of every sink and the net's largest
proc ::study::playback::fits {folder case tables rules models} {
    set arc [::study::reference::arc $case]
    set driver [dict get $case driver]
    set key [list [dict get $driver cell] [dict get $driver output] [dict get $driver pin]]
    set net [::study::ideal::net $folder $case]
    set found [dict create]
    foreach edge {rise fall} {
        lassign [net_moments $net $edge] - tree moments
        set root [dict get $tree root]
        set paths [dict create $root 0.0]
        foreach node [lrange [dict get $tree order] 1 end] {
            dict set paths $node [expr {[dict get $paths [dict get $tree parent $node]] + [dict get $tree ohms $node]}]
        }
        set sinks [dict create]
        foreach sink [dict get $tree sinks] {
            dict set sinks [string map {: _} $sink] [dict get $paths $sink]
        }
        set near [string map {: _} [::study::ideal::near $tree]]
        foreach rule $rules {
            foreach model $models {
                set fit [::jetra::driver::build $tables $key $edge [dict get $case slew] [dict get $moments $root] \
                    $model $rule "[dict get $case name], $edge edge"]
                dict set fit in_edge [::study::reference::in_edge $arc $edge]
                dict set fit paths $sinks
                dict set fit near $near
                dict set fit path [tcl::mathfunc::max {*}[dict values $sinks]]
                dict set found [list $edge $rule $model] $fit
            }
        }
    }
    return $found
}

# Give the playback fragments of a case's fits
proc ::study::playback::fragments {case fits context} {
    set found {}
    dict for {key fit} $fits {
        lassign $key edge rule model
        lappend found [::study::reference::playback $case [dict get $fit in_edge] $edge \
            [dict create rd [dict get $fit rd] tr [dict get $fit tr] t0 [dict get $fit t0]] "$rule $model" $context]
    }
    return $found
}

################################################################
# Comparison

# Give the class error of a delay against the transistor run's, in percent
# of the larger of its magnitude and the floor
proc ::study::playback::deviation {value reference what} {
    foreach number [list $value $reference] {
        if {![string is double -strict $number]} {
            error "$what: '$number' is no number"
        }
    }
    return [expr {100.0 * ($value - $reference) / max(abs($reference), [setting floor])}]
}

# Give the records of one case: for each edge, rule, model and node (the
# driver pin and every sink) the playback's error against the transistor
# run's slowest side state, with the node's class and its path resistance
# over Rd
proc ::study::playback::compare {case fits played stage} {
    set name [dict get $case name]
    set records {}
    dict for {key fit} $fits {
        lassign $key edge rule model
        set output driver_[dict get $case driver output]
        set nodes [dict get $played $key]
        dict for {node values} $nodes {
            set what "$name $edge $rule $model $node"
            if {![dict exists $stage $edge $node delay]} {
                error "$what: the transistor run has no result"
            }
            set reference [dict get $stage $edge $node delay]
            if {$node eq $output} {
                set class pin
                set ratio 0.0
            } else {
                set class [expr {$node eq [dict get $fit near] ? "near" : "far"}]
                if {![dict exists $fit paths $node]} {
                    error "$what: the tree has no sink of that name"
                }
                set ratio [expr {[dict get $fit paths $node] / [dict get $fit rd]}]
            }
            lappend records [dict create workload [dict get $case workload] cell [dict get $case driver cell] \
                case $name edge $edge rule $rule model $model node $node class $class ratio $ratio \
                path [expr {[dict get $fit path] / [dict get $fit rd]}] \
                error [deviation [dict get $values delay] $reference $what] \
                playback [dict get $values delay] transistor $reference]
        }
    }
    return $records
}

# Give the records that match every key and value of a filter
proc ::study::playback::select {records filter} {
    return [lmap record $records {
        set keep 1
        dict for {key value} $filter {
            if {$key eq "class"} {
                set keep [expr {$keep && [dict get $record class] in $value}]
            } elseif {[dict get $record $key] ne $value} {
                set keep 0
            }
        }
        expr {$keep ? $record : [continue]}
    }]
}

# Give the record of largest error magnitude, the first of equals
proc ::study::playback::worst {records} {
    if {[llength $records] == 0} {
        error "a worst of no records"
    }
    set found [lindex $records 0]
    foreach record $records {
        if {abs([dict get $record error]) > abs([dict get $found error])} {
            set found $record
        }
    }
    return $found
}

# Give the class figure of records: the worst sink error magnitude
proc ::study::playback::figure {records} {
    return [expr {abs([dict get [worst [select $records {class {near far}}]] error])}]
}

# Give the share of sink records within the class bound, 5% of the larger
# of the transistor delay and 40 ps, in percent
proc ::study::playback::within {records} {
    set sinks [select $records {class {near far}}]
    if {$sinks eq {}} {
        error "a share of no records"
    }
    set count 0
    foreach record $sinks {
        incr count [expr {abs([dict get $record error]) <= 5.0}]
    }
    return [expr {100.0 * $count / [llength $sinks]}]
}

# Choose the rule and pin model under which the most sinks of the fit set
# meet the class bound, and of equal shares the one with the smaller worst
# figure, then the first. A worst figure alone is decided by the few nets
# far past the range where any rule holds.
proc ::study::playback::choose {records rules models} {
    set chosen ""
    foreach rule $rules {
        foreach model $models {
            set mine [select $records [dict create rule $rule model $model]]
            set share [within $mine]
            set worst [figure $mine]
            if {$chosen eq "" || $share > $best_share || ($share == $best_share && $worst < $best_worst)} {
                set chosen [list $rule $model]
                set best_share $share
                set best_worst $worst
            }
        }
    }
    return $chosen
}

################################################################
# Runs

# Read the cases of a folder, the listed ones or every one, with their
# reference results
proc ::study::playback::cases {folder list results seconds} {
    if {$list ne ""} {
        set names [::study::reference::listed $list]
    } else {
        set names [::study::reference::committed $folder]
    }
    set found {}
    foreach name $names {
        set case [::study::reference::case $folder $name $seconds]
        dict set case folder $folder
        if {$results ne ""} {
            dict set case stage [dict get [::study::reference::results [file join $results $name.tcl]] stage]
        }
        lappend found $case
    }
    return $found
}

# Fit and play back cases, and give their records. Each case must hold its
# transistor run's slowest side state under the key stage.
proc ::study::playback::run {cases tables rules models context} {
    set fragments {}
    set fitted [dict create]
    set begin [clock microseconds]
    foreach case $cases {
        set fits [fits [dict get $case folder] $case $tables $rules $models]
        dict set fitted [dict get $case name] $fits
        lappend fragments {*}[fragments $case $fits $context]
    }
    set seconds [expr {([clock microseconds] - $begin) / 1e6}]
    say "[llength $cases] cases, [dict size $fitted] fitted in [format %.1f $seconds] s, [llength $fragments] playback runs"
    set results [::study::reference::simulate $fragments $context]

    set records {}
    set counts [dict create fits 0 clipped 0 outside 0 grid 0]
    foreach case $cases {
        set fits [dict get $fitted [dict get $case name]]
        set played [dict create]
        foreach fragment $fragments {
            if {[dict get $fragment case] ne [dict get $case name]} {
                continue
            }
            lassign [dict get $fragment state] rule model
            dict set played [list [dict get $fragment edge] $rule $model] [dict get $results [dict get $fragment id]]
        }
        lappend records {*}[compare $case $fits $played [dict get $case stage]]
        dict for {key fit} $fits {
            dict incr counts fits
            dict incr counts clipped [dict get $fit clipped]
            dict incr counts outside [expr {[llength [dict get $fit outside]] > 0}]
            dict incr counts grid [expr {[dict get $fit method] eq "grid"}]
        }
    }
    return [list $records $counts $seconds]
}

################################################################
# Report

# Give the rows of a table of class figures by driver and workload for
# each rule and model
proc ::study::playback::figures {records set rules models} {
    set lines {}
    foreach cell [lsort -unique [lmap record $records {dict get $record cell}]] {
        foreach workload [lsort -unique [lmap record $records {dict get $record workload}]] {
            set chosen [select $records [dict create cell $cell workload $workload]]
            if {$chosen eq {}} {
                continue
            }
            set row "| $set | [string map {sky130_fd_sc_hd__ {}} $cell] | $workload |"
            append row " [llength [lsort -unique [lmap record $chosen {dict get $record case}]]] |"
            foreach rule $rules {
                foreach model $models {
                    set mine [select $chosen [dict create rule $rule model $model]]
                    set sink [worst [select $mine {class {near far}}]]
                    set pin [worst [select $mine {class pin}]]
                    append row [format " %.2f | %+.2f |" [expr {abs([dict get $sink error])}] [dict get $pin error]]
                }
            }
            lappend lines $row
        }
    }
    return $lines
}

# Give the rows of the worst sink error against the largest path
# resistance over Rd, per driver and rule, with the given model
proc ::study::playback::shielding {records rules model} {
    variable bands
    set lines {}
    foreach cell [lsort -unique [lmap record $records {dict get $record cell}]] {
        foreach band $bands {
            lassign $band low high
            set chosen [lmap record [select $records [dict create cell $cell model $model class {near far}]] {
                expr {[dict get $record path] >= $low && [dict get $record path] < $high ? $record : [continue]}
            }]
            if {$chosen eq {}} {
                continue
            }
            set row "| [string map {sky130_fd_sc_hd__ {}} $cell] | $low to $high | [llength [lsort -unique [lmap record $chosen {string cat [dict get $record case] [dict get $record edge]}]]] |"
            foreach rule $rules {
                set mine [select $chosen [dict create rule $rule]]
                if {$mine eq {}} {
                    append row " - | - |"
                    continue
                }
                set worst [worst $mine]
                append row [format " %+.2f | %s %s |" [dict get $worst error] [dict get $worst case] [dict get $worst edge]]
            }
            lappend lines $row
        }
    }
    return $lines
}

# Give the report's lines. sets is a list of a set's name, its records and
# its counts.
proc ::study::playback::report {sets rules models chosen run} {
    set lines [list "# Driver-model playback" ""]
    lappend lines "This report is written by \`study/playback.tcl\`. [dict get $run text]" ""
    lappend lines "Each case's driving cell is fitted from the Liberty and its side table as an exponential source behind Rd, at each output edge, with each rule for Rd and each pin model. The source drives the case's tree and receiver capacitors in ngspice, and each node's delay from the input's threshold crossing is compared with the transistor run's slowest side state. An error is in percent of the larger of the transistor delay's magnitude and 40 ps. The class figure of a set of sinks is its worst error magnitude, and the driver pin's worst signed error is given beside it." ""
    if {$chosen ne ""} {
        lappend lines "## Choice" "" "The fit set chooses the rule and pin model under which the most of its sinks meet the class bound, 5% of the larger of the transistor delay and 40 ps. Of equal shares the smaller worst figure decides. The fit set chooses the rule \`[lindex $chosen 0]\` with the \`[lindex $chosen 1]\` model." ""
    }
    lappend lines "| set | rule | model | sinks | within the bound | worst sink |" "|---|---|---|---|---|---|"
    foreach {set records counts} $sets {
        foreach rule $rules {
            foreach model $models {
                set mine [select $records [dict create rule $rule model $model]]
                lappend lines [format "| %s | %s | %s | %d | %.2f%% | %.2f |" $set $rule $model \
                    [llength [select $mine {class {near far}}]] [within $mine] [figure $mine]]
            }
        }
    }
    lappend lines ""
    lappend lines "## Runs" "" "| set | cases | fits | tr clipped to zero | fits with a table query outside its indexes | effective capacitance at a grid load |" "|---|---|---|---|---|---|"
    foreach {set records counts} $sets {
        set count [llength [lsort -unique [lmap record $records {dict get $record case}]]]
        lappend lines "| $set | $count | [dict get $counts fits] | [dict get $counts clipped] | [dict get $counts outside] | [dict get $counts grid] |"
    }
    lappend lines ""

    # Class figures
    set heading "| set | driver | workload | cases |"
    set rule_line "|---|---|---|---|"
    foreach rule $rules {
        foreach model $models {
            append heading " $rule $model, sinks | $rule $model, pin |"
            append rule_line "---|---|"
        }
    }
    lappend lines "## Class figures" "" $heading $rule_line
    foreach {set records counts} $sets {
        lappend lines {*}[figures $records $set $rules $models]
    }
    lappend lines ""

    # Worst sinks
    lappend lines "## Worst sink of each driver" "" "| set | driver | rule | model | error | case | edge | node | path R / Rd |" "|---|---|---|---|---|---|---|---|---|"
    foreach {set records counts} $sets {
        foreach cell [lsort -unique [lmap record $records {dict get $record cell}]] {
            foreach rule $rules {
                foreach model $models {
                    set worst [worst [select $records [dict create cell $cell rule $rule model $model class {near far}]]]
                    lappend lines [format "| %s | %s | %s | %s | %+.2f | %s | %s | %s | %.2f |" $set [string map {sky130_fd_sc_hd__ {}} $cell] \
                        $rule $model [dict get $worst error] [dict get $worst case] [dict get $worst edge] [dict get $worst node] [dict get $worst ratio]]
                }
            }
        }
    }
    lappend lines ""

    # Error against shielding
    foreach model $models {
        set heading "| driver | largest path R / Rd | nets |"
        set rule_line "|---|---|---|"
        foreach rule $rules {
            append heading " $rule, worst sink | $rule, net |"
            append rule_line "---|---|"
        }
        lappend lines "## Shielding, $model model" "" "Every set's nets together, banded by the largest path resistance from the driver pin to a sink over the net's Rd at that edge and rule." "" $heading $rule_line
        set all {}
        foreach {set records counts} $sets {
            lappend all {*}$records
        }
        lappend lines {*}[shielding $all $rules $model] ""
    }
    return $lines
}

################################################################
# Bench

# Run the sign-off bench of one driving cell: the transistor runs of the
# cell's listed cases with sign-off's header and netlist, then the
# playback of the chosen rule and model, and print each workload's class
# figure as WORKLOAD_delay = FIGURE
proc ::study::playback::bench {cell list tables context} {
    foreach name {SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_DIR} {
        if {![info exists ::env($name)] || ![file exists $::env($name)]} {
            error "the bench runs under signoff run, which sets $name to a file or folder that exists"
        }
    }
    variable root
    dict set context bench [dict create header $::env(SIGNOFF_HEADER) netlist $::env(SIGNOFF_NETLIST)]
    dict set context templates stage [::char::slurp [file join $root study templates bench.sp]]
    dict set context runs [file join $::env(SIGNOFF_DIR) runs]
    dict set context cache [file join $::env(SIGNOFF_DIR) cache]

    # Transistor runs
    set cases [lmap case [cases [dict get $context cases] $list "" [dict get $context seconds]] {
        expr {[dict get $case driver cell] eq $cell ? $case : [continue]}
    }]
    if {$cases eq {}} {
        error "no case of [file tail $list] is driven by $cell"
    }
    set fragments {}
    foreach case $cases {
        lappend fragments {*}[::study::reference::fragments $case $context stage]
    }
    say "$cell: [llength $cases] cases, [llength $fragments] transistor runs"
    set results [::study::reference::simulate $fragments $context]
    set cases [lmap case $cases {
        set states [dict create]
        foreach fragment $fragments {
            if {[dict get $fragment case] eq [dict get $case name]} {
                dict lappend states [dict get $fragment edge] [dict get $results [dict get $fragment id]]
            }
        }
        foreach edge {rise fall} {
            dict set case stage $edge [::study::reference::slowest [dict get $states $edge]]
        }
        set case
    }]

    # Playback and figures
    lassign [run $cases $tables [list $::jetra::driver::rule] [list $::jetra::driver::model] $context] records
    foreach workload [lsort -unique [lmap case $cases {dict get $case workload}]] {
        set chosen [select $records [dict create workload $workload]]
        set pin [worst [select $chosen {class pin}]]
        set sink [worst [select $chosen {class {near far}}]]
        say [format "%s %s: worst sink %+.3f%% at %s %s %s, driver pin %+.3f%% at %s %s" $cell $workload \
            [dict get $sink error] [dict get $sink case] [dict get $sink edge] [dict get $sink node] \
            [dict get $pin error] [dict get $pin case] [dict get $pin edge]]
        puts [format "%s_delay = %.4f" $workload [figure $chosen]]
    }
}

################################################################
# Main

# Play back the listed cases, or every committed case and the fit set
proc ::study::playback::main {arguments} {
    variable root
    set options [dict create -list "" -cases "" -results "" -fit "" -fit-results "" -out "" -bench "" -jobs ""]
    while {[llength $arguments] > 0} {
        set arguments [lassign $arguments option]
        if {![dict exists $options $option]} {
            error "unknown option $option; use -list FILE, -cases DIR, -results DIR, -fit DIR, -fit-results DIR, -out FILE, -bench CELL or -jobs N"
        }
        if {[llength $arguments] == 0} {
            error "$option needs a value"
        }
        set arguments [lassign $arguments value]
        dict set options $option $value
    }
    foreach {option key} {-cases cases -results results -fit-results fit_results -out report} {
        if {[dict get $options $option] eq ""} {
            dict set options $option [file join $root [setting $key]]
        }
    }
    set workers [dict get $options -jobs]
    if {$workers eq ""} {
        set workers [exec nproc]
    }
    if {![info exists ::env(PDK_ROOT)]} {
        error "PDK_ROOT is not set"
    }
    set started [clock milliseconds]
    set header [::char::header::read [file join $::env(PDK_ROOT) [::char::setting kit_lib]]]
    set context [::study::reference::context $header [dict create workers $workers \
        cases [file normalize [dict get $options -cases]] runs [file join $root build run playback]]]
    set tables [tables $context]
    set seconds [dict get $context seconds]

    if {[dict get $options -bench] ne ""} {
        if {[dict get $options -list] eq ""} {
            error "-bench needs -list FILE, the cases that it runs"
        }
        bench [dict get $options -bench] [dict get $options -list] $tables $context
        return
    }

    # Fit set and its rule
    set rules [setting rules]
    set models [setting models]
    set sets {}
    set chosen ""
    if {[dict get $options -fit] ne ""} {
        set cases [cases [dict get $options -fit] "" [dict get $options -fit-results] $seconds]
        lassign [run $cases $tables $rules $models $context] records counts
        lappend sets "fit set" $records $counts
        set chosen [choose $records $rules $models]
        say "the fit set chooses the rule [lindex $chosen 0] with the [lindex $chosen 1] model"
    }

    # Study cases
    set cases [cases [dict get $options -cases] [dict get $options -list] [dict get $options -results] $seconds]
    lassign [run $cases $tables $rules $models $context] records counts
    lappend sets [expr {[dict get $options -list] eq "" ? "committed" : [file rootname [file tail [dict get $options -list]]]}] $records $counts

    # Write the report
    set revision [string trim [exec git -C $root describe --always --dirty]]
    set within [lmap option {-cases -fit} {
        set path [file normalize [dict get $options $option]]
        expr {[string first $root/ $path] == 0 ? [string range $path [string length $root/] end] : $path}
    }]
    set run [dict create text "It plays back [llength $cases] cases of \`[lindex $within 0]\`[expr {[dict get $options -fit] eq "" ? "" : " and the fit set of \`[lindex $within 1]\`"}] on the working tree of $revision."]
    set lines [report $sets $rules $models $chosen $run]
    ::study::reference::publish [dict get $options -out] $lines ::study::playback::say
    say "wrote [dict get $options -out] in [format %.1f [expr {([clock milliseconds] - $started) / 1000.0}]] s"
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {::study::playback::main $argv} message]} {
        puts stderr "playback: error: $message"
        exit 1
    }
}
