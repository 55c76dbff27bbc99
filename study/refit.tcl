# Fits of the reduction against an earlier commit

# Run every committed and fit case in EDM with today's package, and fit
# each node's response again with the package of an earlier commit in a
# second interpreter, from the same response. Write each fit whose 50%
# crossing or either slew moved by more than the share, with both fits and
# the response, and count the nodes whose own delay or slews moved. The
# sources are those of the ideal-source study with each pin model, a step
# at the pin, an exponential of 20 ps behind 3 kohm and a step behind
# 3 kohm with each pin model, at both edges.
namespace eval ::study::refit {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable share 1e-6
}

source [file join $::study::refit::root char characterise.tcl]
proc ::char::say {text} {}
source [file join $::study::refit::root study ideal.tcl]

# Print a progress line
proc ::study::refit::say {text} {
    puts "refit: $text"
    flush stdout
}

# Give the 50% crossing and the 10-90 and 20-80 slews of a fit
proc ::study::refit::measures {waveform} {
    lassign [::jetra::crossing::levels $waveform {0.5 0.1 0.9 0.2 0.8} refit] middle low high lower upper
    return [list [lindex $middle 0] [expr {[lindex $high 0] - [lindex $low 0]}] [expr {[lindex $upper 0] - [lindex $lower 0]}]]
}

# Give the largest relative difference between two lists of values
proc ::study::refit::moved {first second} {
    set worst 0.0
    foreach one $first other $second {
        set larger [expr {abs($one) > abs($other) ? abs($one) : abs($other)}]
        if {$larger > 0.0} {
            set worst [expr {max($worst, abs($one - $other) / $larger)}]
        }
    }
    return $worst
}

proc ::study::refit::main {arguments} {
    variable root
    variable share
    set options [dict create -old "" -out [file join $root build refit changed.txt] -part 0 -parts 1]
    foreach {option value} $arguments {
        if {![dict exists $options $option]} {
            error "unknown option $option; use -old DIR, -out FILE, -part K and -parts N"
        }
        dict set options $option $value
    }
    set part [dict get $options -part]
    set parts [dict get $options -parts]
    if {![string is integer -strict $parts] || $parts < 1 || ![string is integer -strict $part] || $part < 0 || $part >= $parts} {
        error "-part $part of -parts $parts is no part; give 0 <= K < N"
    }
    set old [dict get $options -old]
    if {$old eq "" || ![file readable [file join $old jetra pkgIndex.tcl]]} {
        error "-old must name a checkout of the earlier commit, with its jetra/pkgIndex.tcl"
    }

    # Load the earlier package in its own interpreter
    interp create earlier
    earlier eval [list set auto_path [linsert $::auto_path 0 [file normalize $old]]]
    earlier eval {package require jetra}

    # List the cases
    set header [::char::header::read [file join $::env(PDK_ROOT) [::char::setting kit_lib]]]
    set seconds [::char::header::seconds $header]
    set context [dict create liberty [::jetra::liberty::library [file join $root [::study::reference::setting library]]]]
    set cases [file join $root tests cases]
    set places {}
    foreach top [list $cases [file join $cases fit]] {
        foreach name [::study::reference::committed $top] {
            lappend places $top $name
        }
    }

    # Fit every node with both packages
    file mkdir [file dirname [dict get $options -out]]
    set channel [open [dict get $options -out] w]
    set counts [dict create fits 0 same 0 changed 0 earlier_failed 0 nodes 0 nodes_moved 0]
    set done 0
    set index 0
    foreach {top name} $places {
        if {[incr index] % $parts != $part} {
            continue
        }
        set case [::study::reference::case $top $name $seconds]
        set title [string range [file join $top $name] [string length $cases/] end]
        lassign [::study::ideal::net $top $case] net record pins
        foreach edge {rise fall} {
            set source [::study::reference::ideal_source $case $edge $context]
            set tree [::jetra::tree::build $net $record $pins $edge]
            set moments [::jetra::moments::compute $tree]
            set runs [list ideal_pi [dict get $source rd] [dict get $source tr] pi \
                ideal_two_segment [dict get $source rd] [dict get $source tr] two_segment \
                step_pin 0.0 0.0 pi \
                exponential_pi 3000.0 20e-12 pi exponential_two_segment 3000.0 20e-12 two_segment \
                step_pi 3000.0 0.0 pi step_two_segment 3000.0 0.0 two_segment]
            foreach {label rd tr model} $runs {
                set where "$title $edge $label"
                set pass [::jetra::edm::pass $tree $moments $rd $tr $model]
                set input [list [list 0.5 $tr 0] [list 0.5 $tr 0]]
                set root_node [dict get $tree root]
                set ran [catch {earlier eval [list ::jetra::edm::pass $tree $moments $rd $tr $model]} earlier_pass]

                # Compare each node's fit on the same response
                foreach node [dict get $tree order] {
                    if {$node eq $root_node} {
                        if {$rd == 0.0} {
                            continue
                        }
                        set response [dict get [::jetra::edm::pin $input $rd [dict get $moments $root_node] $model $where] waveform]
                    } else {
                        set parent [dict get $tree parent $node]
                        set response [::jetra::edm::branch [dict get $pass nodes $parent waveform] [dict get $tree ohms $node] [dict get $moments $node] $where]
                    }
                    set new [dict get $pass nodes $node fit]
                    dict incr counts fits
                    if {[catch {earlier eval [list ::jetra::reduce::fit $response $where]} fit]} {
                        dict incr counts earlier_failed
                        puts $channel [list $where $node failed $response {} [lmap key {x1 y1 y2} {dict get $new $key}] $fit]
                        continue
                    }
                    set move [moved [measures [dict get $fit waveform]] [measures [dict get $new waveform]]]
                    if {$move <= $share} {
                        dict incr counts same
                        continue
                    }
                    dict incr counts changed
                    puts $channel [list $where $node $move $response [lmap key {x1 y1 y2} {dict get $fit $key}] [lmap key {x1 y1 y2} {dict get $new $key}] \
                        [dict get $fit method] [dict get $new method]]
                }

                # Count the nodes whose own delay or slews moved
                if {!$ran} {
                    foreach node [dict get $tree order] {
                        dict incr counts nodes
                        set now [lmap key {t50 slew_10_90 slew_20_80} {dict get $pass nodes $node $key}]
                        set then [lmap key {t50 slew_10_90 slew_20_80} {dict get $earlier_pass nodes $node $key}]
                        if {[moved $then $now] > $share} {
                            dict incr counts nodes_moved
                        }
                    }
                }
            }
        }
        if {[incr done] % 10 == 0} {
            say "$done cases of part $part, [dict get $counts fits] fits, [dict get $counts changed] changed"
        }
    }
    puts $channel [list counts $counts]
    close $channel
    say "[dict get $counts fits] fits: [dict get $counts same] within $share, [dict get $counts changed] moved, [dict get $counts earlier_failed] where the earlier package fails; [dict get $counts nodes_moved] of [dict get $counts nodes] nodes moved where both passes ran"
    say "wrote [dict get $options -out]"
}

if {[catch {::study::refit::main $argv} message]} {
    puts stderr "refit: error: $message"
    exit 1
}
