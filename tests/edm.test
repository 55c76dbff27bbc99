# The EDM pass and the ideal-source study

source [file join $::root study ideal.tcl]
source [file join $::root tests segment.tcl]

namespace eval ::test::edm {
    namespace import ::tcltest::test
    variable cases [file join $::root tests cases]
    variable header [::char::header::read [file join $::env(PDK_ROOT) [::char::setting kit_lib]]]
    variable seconds [::char::header::seconds $header]
    variable context [dict create liberty [::jetra::liberty::library [file join $::root [::study::reference::setting library]]]]

    # Give a one-net SPEF tree from its text, with each sink at its load
    proc tree {text loads} {
        set path [file join $::root build test edm [clock clicks].spef]
        file mkdir [file dirname $path]
        ::char::write $path $text
        set net [dict get [::jetra::spef::read $path] nets wire]
        file delete $path
        set pins [dict create]
        dict for {pin load} $loads {
            dict set pins $pin [dict create rise $load fall $load]
        }
        return [::jetra::tree::build wire $net $pins rise]
    }

    variable segment {*SPEF "ieee 1481-1999"
*DESIGN "segment"
*DATE "written for tests/edm.test"
*VENDOR "Jetra"
*PROGRAM "tests/edm.test"
*VERSION "1"
*DESIGN_FLOW "NAME_SCOPE LOCAL"
*DIVIDER /
*DELIMITER :
*BUS_DELIMITER []
*T_UNIT 1 NS
*C_UNIT 1 PF
*R_UNIT 1 OHM
*L_UNIT 1 HENRY

*D_NET wire 0
*CONN
*I driver:Y O
*I load:A I
*RES
1 driver:Y load:A 2000
*END
}

    puts "edm: one segment against its worked response"

    # One segment without a capacitor at the driver pin: the pin's pi model
    # has Cnear zero, and both the pin and the sink respond with two time
    # constants, which the reduction must keep exactly. A single segment's
    # moments give the two-segment fit a zero denominator, so the pi model
    # stands in for it.
    test edm-segment {one segment from an ideal source gives the worked delays and slews at the pin and the sink within 1e-6, and the pi model stands in for the two-segment model} -body {
        variable segment
        set tree [tree $segment {load:A 40e-15}]
        set moments [::jetra::moments::compute $tree]
        set rd 3000.0
        set tr 50e-12
        set tau [expr {($rd + 2000.0) * 40e-15}]
        set found {}
        foreach model {pi two_segment} {
            set pass [::jetra::edm::pass $tree $moments $rd $tr $model]
            foreach node {driver:Y load:A} place {tap capacitor} {
                set expected [::test::segment::expected $tr $tau $rd 2000.0 $place]
                foreach quantity {delay slew_10_90 slew_20_80} {
                    set error [expr {[dict get $pass nodes $node $quantity] / [dict get $expected $quantity] - 1}]
                    lappend found [expr {abs($error) <= 1e-6 ? "ok" : "$model $node $quantity [format %+.3g $error]"}]
                }
            }
            lappend found [dict get $pass model]
        }
        list [dict get $moments driver:Y pi zero] [lsort -unique $found]
    } -result {1 {ok pi}}

    test edm-step {a step at the driver pin gives the pin zero delay and a leaf RC ln 2} -body {
        variable segment
        set tree [tree $segment {load:A 40e-15}]
        set pass [::jetra::edm::pass $tree [::jetra::moments::compute $tree] 0.0 0.0 pi]
        set delay [dict get $pass nodes load:A delay]
        list [dict get $pass nodes driver:Y delay] [expr {abs($delay / (2000.0 * 40e-15 * log(2.0)) - 1) < 1e-9}]
    } -result {0.0 1}

    test edm-zero-cnear-case {the committed case with a driver pin and an inner node without capacitors passes with the C1 = 0 limit} -body {
        set net [dict get [::jetra::spef::read [file join $::root tests cases spef zero_cnear.spef]] nets wire]
        set tree [::jetra::tree::build wire $net {load:A {rise 1e-15 fall 1e-15} other_load:A {rise 2e-15 fall 2e-15}} rise]
        set moments [::jetra::moments::compute $tree]
        set zero [lmap node [dict get $tree order] {expr {[dict get $moments $node pi leaf] == 0 && [dict get $moments $node pi zero] ? $node : [continue]}}]
        set pass [::jetra::edm::pass $tree $moments 3000.0 20e-12 pi]
        set delays [lmap sink [lsort [dict get $tree sinks]] {expr {[dict get $pass nodes $sink delay] > 0.0}}]
        list [llength $zero] $delays
    } -result {2 {1 1}}

    puts "edm: the invariant on every committed and fit case"

    test edm-invariant {every node of every committed and fit case, at each edge and with each pin model and the step, fits x1 + x2 = 1 with y1 at least 1.01 y2 and both positive} -body {
        variable cases
        variable seconds
        variable context
        set misses {}
        set counts [dict create cases 0 nodes 0 bisection 0 bound 0]
        set started [clock milliseconds]
        set places {}
        foreach top [list $cases [file join $cases fit]] {
            foreach name [::study::reference::committed $top] {
                lappend places $top $name
            }
        }
        foreach {top name} $places {
            set case [::study::reference::case $top $name $seconds]
            set source [dict create]
            foreach edge {rise fall} {
                dict set source $edge [::study::reference::ideal_source $case $edge $context]
            }
            set title [string range [file join $top $name] [string length $cases/] end]
            lassign [::study::ideal::net $top $case] net record pins
            foreach edge {rise fall} {
                set tree [::jetra::tree::build $net $record $pins $edge]
                set moments [::jetra::moments::compute $tree]
                foreach {rd tr model} [list [dict get $source $edge rd] [dict get $source $edge tr] pi \
                        [dict get $source $edge rd] [dict get $source $edge tr] two_segment 0.0 0.0 pi] {
                    set pass [::jetra::edm::pass $tree $moments $rd $tr $model]
                    dict for {node values} [dict get $pass nodes] {
                        set fit [dict get $values fit]
                        if {[dict get $fit method] eq "source"} {
                            continue
                        }
                        dict incr counts nodes
                        if {[dict get $fit method] eq "bisection"} {
                            dict incr counts bisection
                        }
                        dict incr counts bound [dict get $fit bound]
                        lassign [dict get $fit waveform] first second
                        lassign $first x1 y1
                        lassign $second x2 y2
                        if {abs($x1 + $x2 - 1.0) > 1e-12 || $y2 <= 0.0 || $y1 < 1.01 * $y2 * (1.0 - 1e-12)} {
                            lappend misses "$title $edge $model $node: $x1 $y1 $x2 $y2"
                        }
                    }
                }
            }
            dict incr counts cases
        }
        puts "    [dict get $counts cases] cases, [dict get $counts nodes] fits, [dict get $counts bisection] by bisection, [dict get $counts bound] at the 1.01 bound, in [format %.1f [expr {([clock milliseconds] - $started) / 1000.0}]] s"
        list [expr {[dict get $counts cases] > 100}] $misses
    } -result {1 {}}

    puts "edm: garbled sources and models"

    test edm-negative-rd {a source resistance below zero fails with the net named} -body {
        variable segment
        set tree [tree $segment {load:A 40e-15}]
        ::jetra::edm::pass $tree [::jetra::moments::compute $tree] -1.0 20e-12 pi
    } -returnCodes error -result {wire: the source's rd '-1.0' is no number at or above zero}

    test edm-garbled-tr {a source time constant that is no number fails with the net named} -body {
        variable segment
        set tree [tree $segment {load:A 40e-15}]
        ::jetra::edm::pass $tree [::jetra::moments::compute $tree] 3000.0 x pi
    } -returnCodes error -result {wire: the source's tr 'x' is no number at or above zero}

    test edm-unknown-model {a pin model other than pi and two_segment fails with the node named} -body {
        variable segment
        set tree [tree $segment {load:A 40e-15}]
        ::jetra::edm::pass $tree [::jetra::moments::compute $tree] 3000.0 20e-12 lumped
    } -returnCodes error -result {wire, node driver:Y: the driver-pin model 'lumped' is neither pi nor two_segment}

    puts "edm: the study's pieces"

    test edm-near {the near sink has the smallest path resistance, whichever order the sinks come in} -body {
        set found {}
        foreach order {{a:A b:A} {b:A a:A}} {
            set tree [dict create order {d n a:A b:A} parent {d {} n d a:A n b:A d} ohms {d 0.0 n 10.0 a:A 5.0 b:A 20.0} sinks $order]
            lappend found [::study::ideal::near $tree]
            dict set tree ohms {d 0.0 n 10.0 a:A 11.0 b:A 20.0}
            lappend found [::study::ideal::near $tree]
        }
        set found
    } -result {a:A b:A a:A b:A}

    test edm-worst {the worst error keeps its sign and is found in both orders} -body {
        list [::study::ideal::worst {1.0 -3.0 2.0}] [::study::ideal::worst {-3.0 1.0 2.0}] [::study::ideal::worst {2.0 3.0 -1.0}] [::study::ideal::median {4.0 1.0 3.0 2.0}] [::study::ideal::median {3.0 1.0 2.0}]
    } -result {-3.0 -3.0 3.0 2.5 2.0}

    test edm-relative-zero {a reference that is not positive fails with its place named} -body {
        ::study::ideal::relative 1e-12 0.0 "met1/case rise sink1_A"
    } -returnCodes error -result {met1/case rise sink1_A: the reference '0.0' is no positive number}

    test edm-stale-source {a reference run whose source differs from what the Liberty now gives fails} -body {
        set out [file join $::root build test edm stale]
        file delete -force $out
        set name met1/s03_907919_light_fast
        set path [file join $::root build study reference $name.tcl]
        set results [::study::reference::results $path]
        dict set results sources rise rd 1000
        file mkdir [file join $out met1]
        set lines [list "# stale"]
        dict for {key value} $results {
            lappend lines [list $key $value]
        }
        ::char::write [file join $out $name.tcl] "[join $lines \n]\n"
        set list [file join $::root build test edm stale.txt]
        ::char::write $list "$name\n"
        ::study::ideal::main [list -list $list -results $out -out [file join $out report.md]]
    } -returnCodes error -match glob -result {met1/s03_907919_light_fast: the ideal-source run used rd 1000 tr * at the rise edge, where the Liberty now gives rd *}
}

namespace delete ::test::edm
