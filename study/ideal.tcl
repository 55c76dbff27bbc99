# Ideal-source study of the exponential delay metric

namespace eval ::study::ideal {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable settings {
        cases tests/cases
        results build/study/reference
        report build/study/ideal.md
        models {pi two_segment}
    }

    # Depth bands of the report, by resistors from the driver pin
    variable bands {{0 0} {1 2} {3 3} {4 5} {6 8} {9 12} {13 99}}
}

if {[info commands ::study::reference::main] eq ""} {
    source [file join $::study::ideal::root study reference.tcl]
}
if {[lsearch $auto_path $::study::ideal::root] < 0} {
    lappend auto_path $::study::ideal::root
}
package require jetra

# Give a setting
proc ::study::ideal::setting {name} {
    variable settings
    return [dict get $settings $name]
}

# Print a progress line
proc ::study::ideal::say {text} {
    puts "ideal: $text"
    flush stdout
}

################################################################
# Calculation

# Give a case's net from its SPEF, and the pin capacitances of its sinks
proc ::study::ideal::net {folder case} {
    set name [dict get $case name]
    set spef [::jetra::spef::read [file join $folder $name net.spef]]
    set driven [dict filter [dict get $spef nets] script {net record} {expr {[dict get $record driver] ne ""}}]
    if {[dict size $driven] != 1} {
        error "$name: net.spef holds [dict size $driven] driven nets, where a case has one"
    }
    set pins [dict create]
    foreach receiver [dict get $case receivers] {
        dict set pins [dict get $receiver instance]:[dict get $receiver pin] \
            [dict create rise [dict get $receiver rise] fall [dict get $receiver fall]]
    }
    return [list {*}$driven $pins]
}

# Give the sink of a tree with the smallest path resistance from the
# driver pin, the near sink of its net
proc ::study::ideal::near {tree} {
    set path [dict create]
    foreach node [dict get $tree order] {
        set parent [dict get $tree parent $node]
        dict set path $node [expr {$parent eq "" ? 0.0 : [dict get $path $parent] + [dict get $tree ohms $node]}]
    }
    set ranked [lsort -real -index 1 [lmap sink [lsort [dict get $tree sinks]] {list $sink [dict get $path $sink]}]]
    return [lindex $ranked 0 0]
}

# Give the calculated values of a case at each edge: for every measured
# node (the driver pin and the sinks, named as net.sp names them) its
# depth, class (pin, near or far), EDM with each pin model from the ideal
# source, EDM from a step at the pin and Elmore. Also gives the source and
# the pin models used.
proc ::study::ideal::calculate {folder case source} {
    lassign [net $folder $case] name record pins
    set found [dict create]
    foreach edge {rise fall} {
        set tree [::jetra::tree::build $name $record $pins $edge]
        set moments [::jetra::moments::compute $tree]
        set rd [dict get $source $edge rd]
        set tr [dict get $source $edge tr]
        set passes [dict create]
        foreach model [setting models] {
            dict set passes $model [::jetra::edm::pass $tree $moments $rd $tr $model]
            dict set found $edge models $model [dict get $passes $model model]
        }
        set step [::jetra::edm::pass $tree $moments 0.0 0.0 pi]
        set near [near $tree]
        set root [dict get $tree root]
        foreach node [concat [list $root] [dict get $tree sinks]] {
            set class [expr {$node eq $root ? "pin" : ($node eq $near ? "near" : "far")}]
            set values [dict create depth [dict get $tree depth $node] class $class \
                elmore [dict get $moments $node elmore] step [dict get $step nodes $node delay]]
            foreach model [setting models] {
                dict set values $model [dict get $passes $model nodes $node]
            }
            dict set found $edge nodes [string map {: _} $node] $values
        }
        set fits [dict create newton 0 leading 0 fallback 0 exact 0 bound 0 floor 0 nodes 0]
        foreach pass [concat [dict values $passes] [list $step]] {
            dict for {node values} [dict get $pass nodes] {
                set method [dict get $values fit method]
                if {$method eq "source"} {
                    continue
                }
                dict incr fits nodes
                dict incr fits $method
                dict incr fits bound [dict get $values fit bound]
                dict incr fits floor [dict get $values fit floor]
            }
        }
        dict set found $edge fits $fits
    }
    return $found
}

################################################################
# Comparison

# Give the signed relative error of a value against a reference, in percent
proc ::study::ideal::relative {value reference what} {
    if {![string is double -strict $reference] || $reference <= 0.0} {
        error "$what: the reference '$reference' is no positive number"
    }
    return [expr {100.0 * ($value - $reference) / $reference}]
}

# Give the errors of one case as records of workload, edge, node, depth,
# class and the metric's signed error in percent
proc ::study::ideal::compare {case calculated reference} {
    set name [dict get $case name]
    set workload [dict get $case workload]
    set records {}
    foreach edge {rise fall} {
        dict for {node values} [dict get $calculated $edge nodes] {
            set what "$name $edge $node"
            if {![dict exists $reference ideal $edge $node]} {
                error "$what: the ideal-source run has no result"
            }
            set ideal [dict get $reference ideal $edge $node]
            set row [dict create workload $workload case $name edge $edge node $node \
                depth [dict get $values depth] class [dict get $values class]]
            dict set row edm_pi [relative [dict get $values pi delay] [dict get $ideal delay] $what]
            dict set row edm_two_segment [relative [dict get $values two_segment delay] [dict get $ideal delay] $what]
            dict set row estimate [relative [dict get $values pi estimate] [dict get $ideal delay] $what]
            dict set row slew_pi [relative [dict get $values pi slew_10_90] [dict get $ideal slew_10_90] $what]
            dict set row slew_two_segment [relative [dict get $values two_segment slew_10_90] [dict get $ideal slew_10_90] $what]
            if {[dict get $values class] ne "pin"} {
                if {![dict exists $reference step $edge $node]} {
                    error "$what: the step run has no result"
                }
                set step [dict get $reference step $edge $node delay]
                dict set row elmore [relative [dict get $values elmore] $step $what]
                dict set row edm_step [relative [dict get $values step] $step $what]
            }
            lappend records $row
        }
    }
    return $records
}

# Give the median of a list of numbers
proc ::study::ideal::median {values} {
    set sorted [lsort -real $values]
    set count [llength $sorted]
    if {$count == 0} {
        error "a median of no values"
    }
    if {$count % 2} {
        return [lindex $sorted [expr {$count / 2}]]
    }
    return [expr {([lindex $sorted [expr {$count / 2 - 1}]] + [lindex $sorted [expr {$count / 2}]]) / 2.0}]
}

# Give the value of largest magnitude, with its sign. Of two of the same
# magnitude the first is kept.
proc ::study::ideal::worst {values} {
    if {[llength $values] == 0} {
        error "a worst of no values"
    }
    set found [lindex $values 0]
    foreach value $values {
        if {abs($value) > abs($found)} {
            set found $value
        }
    }
    return $found
}

# Give a cell of the report: the median magnitude and the worst signed
# error of a metric over records, or a dash where none has it
proc ::study::ideal::cell {records metric} {
    set values {}
    foreach record $records {
        if {[dict exists $record $metric]} {
            lappend values [dict get $record $metric]
        }
    }
    if {$values eq {}} {
        return "-"
    }
    return [format "%.3f / %+.3f" [median [lmap value $values {expr {abs($value)}}]] [worst $values]]
}

# Give the records of a depth band and class
proc ::study::ideal::select {records workload band class} {
    lassign $band low high
    return [lmap record $records {
        set depth [dict get $record depth]
        expr {[dict get $record workload] eq $workload && $depth >= $low && $depth <= $high
            && ($class eq "all" || [dict get $record class] eq $class) ? $record : [continue]}
    }]
}

################################################################
# Report

# Give a table's rows of each workload, depth band and class, with the
# cells of the given metrics
proc ::study::ideal::rows {records workloads classes metrics} {
    variable bands
    set lines {}
    foreach workload $workloads {
        foreach band $bands {
            foreach class $classes {
                set chosen [select $records $workload $band $class]
                if {$chosen eq {}} {
                    continue
                }
                lassign $band low high
                set depth [expr {$low == $high ? $low : "$low-$high"}]
                set cells [lmap metric $metrics {cell $chosen $metric}]
                lappend lines "| $workload | $depth | $class | [llength $chosen] | [join $cells { | }] |"
            }
        }
    }
    return $lines
}

# Give the report's lines
proc ::study::ideal::report {records totals run} {
    set lines [list "# Ideal-source study" ""]
    lappend lines "This report is written by \`study/ideal.tcl\`. [dict get $run text]" ""
    lappend lines "Each committed case is driven at its driver pin by an exponential source behind a resistor, for each output edge, in the exponential delay metric (EDM) and in ngspice. Rd is the slope of the edge's 20-80 transition table against load at the table's slew nearest the case's input slew, over ln 4, and tr is the case's input slew over ln 4. The sinks are loaded by their pin capacitances for the edge. A cell gives the median magnitude and the worst signed value of the relative error against ngspice, in percent. Elmore and EDM from a step at the driver pin are compared with the step runs." ""

    # Counts
    lappend lines "## Runs" "" "A fit is Newton's from the thesis's guess, a descent's from the response's two leading terms where that ends lower, or the fallback's where Newton from the guess fails. A fit at the bound has y1 = 1.01 y2, and one at the floor has y2 at 1e-10 of the response's largest time constant." "" "| workload | cases | nodes compared | fits | Newton | leading terms | fallback | at the 1.01 bound | at the floor | pi model for the two-segment model |" "|---|---|---|---|---|---|---|---|---|---|"
    dict for {workload total} $totals {
        set count [llength [lmap record $records {expr {[dict get $record workload] eq $workload ? 1 : [continue]}}]]
        lappend lines "| $workload | [dict get $total cases] | $count | [dict get $total nodes] | [dict get $total newton] | [dict get $total leading] | [dict get $total fallback] | [dict get $total bound] | [dict get $total floor] | [dict get $total pi_instead] |"
    }
    lappend lines ""

    # Summary by class
    lappend lines "## Summary" "" "| workload | class | nodes | EDM pi, 50% | EDM two-segment, 50% | EDM pi, 10-90 | Elmore from a step, 50% | EDM from a step, 50% |" "|---|---|---|---|---|---|---|---|"
    dict for {workload total} $totals {
        foreach class {pin near far} {
            set chosen [select $records $workload {0 99} $class]
            if {$chosen eq {}} {
                continue
            }
            lappend lines "| $workload | $class | [llength $chosen] | [cell $chosen edm_pi] | [cell $chosen edm_two_segment] | [cell $chosen slew_pi] | [cell $chosen elmore] | [cell $chosen edm_step] |"
        }
    }
    lappend lines ""

    # Ideal source
    lappend lines "## Ideal source" "" "The driver pin is depth 0. The near sink of a net has the smallest path resistance from the driver pin, and the others are far." ""
    lappend lines "| workload | depth | class | nodes | EDM pi, 50% | EDM two-segment, 50% | quadratic estimate, 50% | EDM pi, 10-90 | EDM two-segment, 10-90 |" "|---|---|---|---|---|---|---|---|---|"
    lappend lines {*}[rows $records [dict keys $totals] {pin near far} {edm_pi edm_two_segment estimate slew_pi slew_two_segment}] ""

    # Step input
    lappend lines "## Step at the driver pin" "" "| workload | depth | class | sinks | Elmore, 50% | EDM, 50% |" "|---|---|---|---|---|---|"
    lappend lines {*}[rows $records [dict keys $totals] {near far} {elmore edm_step}] ""

    # Thesis figures
    lappend lines "## The thesis's figures" ""
    lappend lines "The exponential delay model thesis measured EDM against HSPICE on random RC trees driven by an ideal exponential source (Section 2.3). Its Table 2.2 gives the mean magnitude of the relative error at each element of ten-element chains, averaged over ten chains, as fractions, so that Elmore's 0.313 at the tenth element is 31.3%, as Elmore gives at the far end of a distributed line." ""
    lappend lines "| element | Elmore | EDM |" "|---|---|---|"
    foreach {element elmore edm} {1 36.49 3.95 2 9.800 0.805 3 3.266 0.158 4 1.542 0.025 5 0.810 0.005 10 0.313 0.007} {
        lappend lines "| $element | $elmore | $edm |"
    }
    lappend lines "" "Its Table 2.3 gives the least and the largest ratio of EDM's delay to HSPICE's over all nodes of one tree each of 3 to 23 sinks, and its Table 2.4 the largest and the mean magnitude of EDM's relative error over the same nodes, as fractions. The largest was at the driver node in every tree but the first." ""
    lappend lines "| tree | least ratio | largest ratio | largest error | mean error |" "|---|---|---|---|---|"
    foreach {tree least largest worst mean} {
        "3 sinks" 0.763 1.03 0.237 0.0487 "5 sinks" 0.964 1.05 0.047 0.0125 "7 sinks" 0.972 1.12 0.124 0.0176
        "10 sinks" 0.923 1.75 0.754 0.0753 "12 sinks" 0.905 1.99 0.985 0.0623 "15 sinks" 0.907 2.82 1.825 0.0816
        "20 sinks" 0.886 3.05 2.050 0.0766 "23 sinks" 0.883 3.09 2.092 0.0706
    } {
        lappend lines "| $tree | $least | $largest | $worst | $mean |"
    }
    lappend lines ""
    return $lines
}

################################################################
# Main

# Run the study on the listed cases, or on every committed case
proc ::study::ideal::main {arguments} {
    variable root
    set options [dict create -list "" -cases "" -results "" -out ""]
    while {[llength $arguments] > 0} {
        set arguments [lassign $arguments option]
        if {![dict exists $options $option]} {
            error "unknown option $option; use -list FILE, -cases DIR, -results DIR or -out FILE"
        }
        if {[llength $arguments] == 0} {
            error "$option needs a value"
        }
        set arguments [lassign $arguments value]
        dict set options $option $value
    }
    foreach {option key} {-cases cases -results results -out report} {
        if {[dict get $options $option] eq ""} {
            dict set options $option [file join $root [setting $key]]
        }
    }
    if {![info exists ::env(PDK_ROOT)]} {
        error "PDK_ROOT is not set"
    }
    set started [clock milliseconds]
    set header [::char::header::read [file join $::env(PDK_ROOT) [::char::setting kit_lib]]]
    set seconds [::char::header::seconds $header]
    set context [dict create liberty [::jetra::liberty::library [file join $root [::study::reference::setting library]]]]
    set folder [dict get $options -cases]
    if {[dict get $options -list] ne ""} {
        set names [::study::reference::listed [dict get $options -list]]
    } else {
        set names [::study::reference::committed $folder]
    }

    # Calculate and compare each case
    set records {}
    set totals [dict create]
    set calculation 0.0
    foreach name $names {
        set case [::study::reference::case $folder $name $seconds]
        set workload [dict get $case workload]
        set reference [::study::reference::results [file join [dict get $options -results] $name.tcl]]
        set source [dict get $reference sources]
        foreach edge {rise fall} {
            set expected [::study::reference::ideal_source $case $edge $context]
            if {[dict get $source $edge] ne $expected} {
                error "$name: the ideal-source run used [dict get $source $edge] at the $edge edge, where the Liberty now gives $expected; run the reference runs again"
            }
        }
        set begin [clock microseconds]
        set calculated [calculate $folder $case $source]
        set calculation [expr {$calculation + ([clock microseconds] - $begin) / 1e6}]
        lappend records {*}[compare $case $calculated $reference]
        if {![dict exists $totals $workload]} {
            dict set totals $workload [dict create cases 0 nodes 0 newton 0 leading 0 fallback 0 bound 0 floor 0 pi_instead 0]
        }
        dict update totals $workload total {
            dict incr total cases
            foreach edge {rise fall} {
                foreach key {nodes newton leading fallback bound floor} {
                    dict incr total $key [dict get $calculated $edge fits $key]
                }
                if {[dict get $calculated $edge models two_segment] ne "two_segment"} {
                    dict incr total pi_instead
                }
            }
        }
    }
    say "[llength $names] cases, [llength $records] nodes compared, calculated in [format %.1f $calculation] s"

    # Write the report
    set revision [string trim [exec git -C $root describe --always --dirty]]
    set list [expr {[dict get $options -list] eq "" ? "every committed case" : "the cases of [file tail [dict get $options -list]]"}]
    set run [dict create text "It compares [llength $names] cases, $list, with their reference runs, on the working tree of $revision."]
    set lines [report $records $totals $run]
    ::study::reference::publish [dict get $options -out] $lines ::study::ideal::say
    say "wrote [dict get $options -out] in [format %.1f [expr {([clock milliseconds] - $started) / 1000.0}]] s"
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {::study::ideal::main $argv} message]} {
        puts stderr "ideal: error: $message"
        exit 1
    }
}
