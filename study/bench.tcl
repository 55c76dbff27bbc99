# Benchmark of the SPEF reader, trees, moments and EDM

# Read a SPEF and compute every net's tree, moments, pi models, Elmore
# delays and two-segment model, with each sink at 1.5 fF, and print the
# nodes computed per second. The reading is timed apart from the rest, and
# the EDM pass over every net apart from both.
set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path $root
package require jetra

# Give a net's tree with each sink at 1.5 fF
proc loaded {name net} {
    set pins [dict create]
    foreach sink [dict get $net sinks] {
        dict set pins $sink {rise 1.5e-15 fall 1.5e-15}
    }
    return [::jetra::tree::build $name $net $pins rise]
}

proc bench {path repeats} {
    set started [clock microseconds]
    set spef [::jetra::spef::read $path]
    set read [expr {([clock microseconds] - $started) / 1e6}]
    puts "bench: read [dict size [dict get $spef nets]] nets of [file tail $path] in [format %.3f $read] s"

    set nodes 0
    set fitted 0
    set started [clock microseconds]
    for {set pass 0} {$pass < $repeats} {incr pass} {
        set computed {}
        dict for {name net} [dict get $spef nets] {
            set tree [loaded $name $net]
            set result [::jetra::moments::compute $tree]
            lappend computed $tree $result
            set model [::jetra::moments::two_segment [dict get $result [dict get $tree root] moments]]
            incr nodes [dict size $result]
            if {![dict exists $model failed]} {
                incr fitted
            }
        }
    }
    set seconds [expr {([clock microseconds] - $started) / 1e6}]
    puts "bench: $repeats passes, $nodes nodes, $fitted two-segment fits, in [format %.3f $seconds] s"
    puts "bench: [format %.0f [expr {$nodes / $seconds}]] nodes per second for trees, moments, pi models, Elmore delays and two-segment models"

    # Time the EDM pass from a source of 20 ps behind 3 kohm, once a net and
    # model, on the last pass's trees and moments
    foreach model {pi two_segment} {
        set nodes 0
        set elapsed 0
        foreach {tree result} $computed {
            set started [clock microseconds]
            ::jetra::edm::pass $tree $result 3000.0 20e-12 $model
            incr elapsed [expr {[clock microseconds] - $started}]
            incr nodes [dict size $result]
        }
        puts "bench: EDM with the $model pin model, $nodes nodes in [format %.3f [expr {$elapsed / 1e6}]] s, [format %.1f [expr {$elapsed / double($nodes)}]] us a node"
    }
}

set path [lindex $argv 0]
set repeats [expr {[llength $argv] > 1 ? [lindex $argv 1] : 100}]
if {$path eq "" || ![string is integer -strict $repeats] || $repeats < 1} {
    puts stderr "usage: tclsh study/bench.tcl FILE.spef ?PASSES?"
    exit 1
}
if {[catch {bench $path $repeats} message]} {
    puts stderr "bench: error: $message"
    exit 1
}
