# The EDM pass and the ideal-source study

source [file join $::root study ideal.tcl]
source [file join $::root tests segment.tcl]
source [file join $::root tests rc_chain.tcl]

namespace eval ::test::edm {
    namespace import ::tcltest::test
    variable cases [file join $::root tests cases]
    variable header [::char::header::read [file join $::env(PDK_ROOT) [::char::setting kit_lib]]]
    variable seconds [::char::header::seconds $header]
    variable context [dict create liberty [::jetra::liberty::library [file join $::root [::study::reference::setting library]]]]

    # The fit's constraints: y1 at least ratio y2, and y2 at least floor
    # times the response's largest time constant
    variable ratio 1.01
    variable floor 1e-10
    variable methods {newton leading fallback exact}

    # Chains of the EDM tests, drawn apart from those of chain_pin.test
    variable seed 104729
    variable chain_count 10
    variable chains [::test::rc_chain::chains $seed $chain_count]
    variable models {pi two_segment}

    # Give the fault of a fit against the invariant, or the empty string.
    # The pass's result does not hold the response's largest time
    # constant, so y1 / ratio stands in for it in the floor.
    proc unsound {fit} {
        variable ratio
        variable floor
        variable methods
        lassign [dict get $fit waveform] first second
        lassign $first x1 y1
        lassign $second x2 y2
        set found {}
        if {[dict get $fit method] ni $methods} {
            lappend found "method [dict get $fit method]"
        }
        if {abs($x1 + $x2 - 1.0) > 1e-12} {
            lappend found "x1 + x2 - 1 = [expr {$x1 + $x2 - 1.0}]"
        }
        if {!($y2 > 0.0)} {
            lappend found "y2 not positive"
        } else {
            if {$y1 < $ratio * $y2 * (1.0 - 1e-12)} {
                lappend found "y1 / y2 = [expr {$y1 / $y2}]"
            }
            if {$y2 < $floor * $y1 / $ratio * (1.0 - 1e-12)} {
                lappend found "y2 / y1 = [expr {$y2 / $y1}] below the floor"
            }
        }
        if {[llength $found] == 0} {
            return ""
        }
        return "[join $found {, }]: x1 $x1 y1 $y1 x2 $x2 y2 $y2"
    }

    # Count a fit by its method, and where it is at the bound and the floor
    proc tally {countsName fit} {
        upvar 1 $countsName counts
        dict incr counts fits
        dict incr counts [dict get $fit method]
        dict incr counts bound [dict get $fit bound]
        dict incr counts floor [dict get $fit floor]
    }

    # Give the counts of fits as a line
    proc counted {counts} {
        variable methods
        set parts [list "[dict get $counts fits] fits"]
        foreach method $methods {
            lappend parts "[dict get $counts $method] $method"
        }
        lappend parts "[dict get $counts bound] at the bound" "[dict get $counts floor] at the floor"
        return [join $parts {, }]
    }

    # Give empty counts of fits
    proc zero {} {
        variable methods
        set counts [dict create fits 0 bound 0 floor 0]
        foreach method $methods {
            dict set counts $method 0
        }
        return $counts
    }

    # Give a committed case with its tree and moments at an edge
    proc prepare {name edge} {
        variable cases
        variable seconds
        set case [::study::reference::case $cases $name $seconds]
        lassign [::study::ideal::net $cases $case] net record pins
        set tree [::jetra::tree::build $net $record $pins $edge]
        return [dict create case $case tree $tree moments [::jetra::moments::compute $tree]]
    }

    # Give the time at which a two-exponential waveform reaches a level, by
    # bisection from 0 and a bracket doubled from its smaller time constant.
    # Such a waveform from 0 to 1 turns at most once, below 0 or above 1,
    # so it crosses a level between them once.
    proc bisection {waveform level} {
        lassign $waveform first second
        lassign $first x1 y1
        lassign $second x2 y2
        set low 0.0
        set high [expr {min($y1, $y2)}]
        for {set k 0} {$x1 * (1.0 - exp(-$high / $y1)) + $x2 * (1.0 - exp(-$high / $y2)) < $level} {incr k} {
            if {$k >= 2000} {
                error "the waveform $waveform does not reach $level"
            }
            set high [expr {2.0 * $high}]
        }
        for {set k 0} {$k < 400 && $high - $low > 1e-15 * $high} {incr k} {
            set middle [expr {0.5 * ($low + $high)}]
            if {$x1 * (1.0 - exp(-$middle / $y1)) + $x2 * (1.0 - exp(-$middle / $y2)) < $level} {
                set low $middle
            } else {
                set high $middle
            }
        }
        return [expr {0.5 * ($low + $high)}]
    }

    # Give the faults of every fit of a pass but the source's, each with
    # its place
    proc faults {title pass} {
        set found {}
        dict for {node values} [dict get $pass nodes] {
            set fit [dict get $values fit]
            if {[dict get $fit method] eq "source"} {
                continue
            }
            set fault [unsound $fit]
            if {$fault ne ""} {
                lappend found "$title $node: $fault"
            }
        }
        return $found
    }

    # Give the median of a list of numbers
    proc median {values} {
        set sorted [lsort -real $values]
        set middle [expr {[llength $sorted] / 2}]
        if {[llength $sorted] % 2} {
            return [lindex $sorted $middle]
        }
        return [expr {0.5 * ([lindex $sorted $middle-1] + [lindex $sorted $middle])}]
    }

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

    test edm-invariant {every node of every committed and fit case, at each edge, from the ideal source and from a step behind its Rd with each pin model and from the step at the pin, fits x1 + x2 = 1 with y1 at least 1.01 y2, y2 positive and y2 at the floor or above} -body {
        variable cases
        variable seconds
        variable context
        set misses {}
        set counts [zero]
        set case_count 0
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
                set rd [dict get $source $edge rd]
                set tr [dict get $source $edge tr]
                foreach {label source_rd source_tr model} [list ideal $rd $tr pi ideal $rd $tr two_segment \
                        "step behind Rd" $rd 0.0 pi "step behind Rd" $rd 0.0 two_segment "step" 0.0 0.0 pi] {
                    set pass [::jetra::edm::pass $tree $moments $source_rd $source_tr $model]
                    dict for {node values} [dict get $pass nodes] {
                        set fit [dict get $values fit]
                        if {[dict get $fit method] eq "source"} {
                            continue
                        }
                        tally counts $fit
                        set fault [unsound $fit]
                        if {$fault ne ""} {
                            lappend misses "$title $edge, $label, $model, $node: $fault"
                        }
                    }
                }
            }
            incr case_count
        }
        puts "    $case_count cases, [counted $counts], in [format %.1f [expr {([clock milliseconds] - $started) / 1000.0}]] s"
        foreach miss $misses {
            puts "    miss: $miss"
        }
        list [expr {$case_count > 100}] $misses
    } -result {1 {}}

    puts "edm: random RC chains from a step behind Rd"
    foreach chain $chains {
        puts [format "    %s, Rd %.2f ohm, %.3f pF in all" [dict get $chain name] [dict get $chain rd] \
            [expr {[lindex [dict get $chain moments n1 moments] 0] * 1e12}]]
    }

    test edm-chains-fit "$chain_count chains from the seed $seed, each from a step behind Rd with each pin model, fit every node with the invariant" -body {
        variable chains
        variable models
        set misses {}
        set started [clock milliseconds]
        foreach model $models {
            set counts [zero]
            foreach chain $chains {
                set name [dict get $chain name]
                if {[catch {::jetra::edm::pass [dict get $chain tree] [dict get $chain moments] [dict get $chain rd] 0.0 $model} pass]} {
                    lappend misses "$name $model: $pass"
                    continue
                }
                foreach node [dict get $chain nodes] {
                    set fit [dict get $pass nodes $node fit]
                    tally counts $fit
                    set fault [unsound $fit]
                    if {$fault ne ""} {
                        lappend misses "$name $model $node: $fault"
                    }
                }
            }
            puts "    $model pin: [counted $counts]"
        }
        puts [format "    %d chains in %.1f s" [llength $chains] [expr {([clock milliseconds] - $started) / 1000.0}]]
        foreach miss $misses {
            puts "    miss: $miss"
        }
        set misses
    } -result {}

    # Compare each chain's crossings with the floor at 1e-10 and at 1e-13.
    # A node whose delay is at most 1e-3 of the far node's is decided by
    # the pin's instant jump, and the floor moves it by its own share.
    test edm-floor-chain {a floor of 1e-13 instead of 1e-10 moves the delay and both slews of every chain node not decided by the pin's jump by less than 1e-6, from a step behind Rd with the two-segment model} -setup {
        set saved $::jetra::reduce::floor
    } -body {
        variable chains
        set misses {}
        set worst 0.0
        set worst_place ""
        set compared 0
        set skipped 0
        set started [clock milliseconds]
        foreach chain $chains {
            set name [dict get $chain name]
            set tree [dict get $chain tree]
            set moments [dict get $chain moments]

            # Run the pass at each floor
            set ::jetra::reduce::floor 1e-10
            set upper [::jetra::edm::pass $tree $moments [dict get $chain rd] 0.0 two_segment]
            set ::jetra::reduce::floor 1e-13
            set lower [::jetra::edm::pass $tree $moments [dict get $chain rd] 0.0 two_segment]
            set ::jetra::reduce::floor $saved

            # Compare the nodes that the jump does not decide
            set far [dict get $upper nodes [lindex [dict get $chain nodes] end] delay]
            foreach node [dict get $chain nodes] {
                if {[dict get $upper nodes $node delay] <= 1e-3 * $far} {
                    incr skipped
                    continue
                }
                incr compared
                foreach quantity {delay slew_10_90 slew_20_80} {
                    set first [dict get $upper nodes $node $quantity]
                    set second [dict get $lower nodes $node $quantity]
                    set change [expr {$second / $first - 1.0}]
                    if {abs($change) > $worst} {
                        set worst [expr {abs($change)}]
                        set worst_place "$name $node $quantity"
                    }
                    if {abs($change) > 1e-6} {
                        lappend misses [format "%s %s %s: %.10g s at 1e-10, %.10g s at 1e-13, %+.3g" $name $node $quantity $first $second $change]
                    }
                }
            }
        }
        puts [format "    %d nodes compared, %d decided by the jump, worst change %.3g at %s, in %.1f s" $compared $skipped $worst $worst_place \
            [expr {([clock milliseconds] - $started) / 1000.0}]]
        foreach miss $misses {
            puts "    miss: $miss"
        }
        set misses
    } -cleanup {
        set ::jetra::reduce::floor $saved
    } -result {}

    puts "edm: the source's pole swept across the pin's"

    # Sweep tr across Rd times the pin's capacitance, the lumped time
    # constant of the pin behind Rd, near which the source's time constant
    # meets one of the pin network's and the response's terms merge
    test edm-pole-sweep {on a light, a shielded and a heavy case, with each pin model at the rise edge, every node fits for tr from 0.95 to 1.05 of Rd times the pin's capacitance, and no sink's delay steps by more than ten times its median step} -body {
        variable context
        variable models
        set misses {}
        set started [clock milliseconds]
        foreach name {met1/s03_907919_light_fast met1/s05_1272193_shielded_fast met1/s12_955433_heavy_fast} {
            set prepared [prepare $name rise]
            set tree [dict get $prepared tree]
            set moments [dict get $prepared moments]
            set rd [dict get [::study::reference::ideal_source [dict get $prepared case] rise $context] rd]
            set pin [lindex [dict get $moments [dict get $tree root] moments] 0]
            set sinks [lsort [dict get $tree sinks]]
            puts [format "    %s, Rd %.1f ohm, pin %.4g pF, %d sinks" $name $rd [expr {$pin * 1e12}] [llength $sinks]]
            foreach model $models {
                set times {}
                set delays [dict create]
                set complete 1
                for {set k 0} {$k <= 50} {incr k} {
                    set tr [expr {(0.95 + 0.002 * $k) * $rd * $pin}]
                    lappend times $tr
                    if {[catch {::jetra::edm::pass $tree $moments $rd $tr $model} pass]} {
                        lappend misses [format "%s %s tr %.6g s: %s" $name $model $tr $pass]
                        set complete 0
                        continue
                    }
                    foreach sink $sinks {
                        dict lappend delays $sink [dict get $pass nodes $sink delay]
                    }
                }
                if {!$complete} {
                    continue
                }

                # Find each sink's largest step against its median
                set worst ""
                foreach sink $sinks {
                    set series [dict get $delays $sink]
                    set steps {}
                    for {set k 1} {$k < [llength $series]} {incr k} {
                        lappend steps [expr {abs([lindex $series $k] - [lindex $series $k-1])}]
                    }
                    set largest [tcl::mathfunc::max {*}$steps]
                    set middle [median $steps]
                    set at [lsearch -exact -real $steps $largest]
                    set ratio_found [expr {$middle > 0.0 ? $largest / $middle : ($largest > 0.0 ? Inf : 1.0)}]
                    if {$worst eq "" || $ratio_found > [lindex $worst 1]} {
                        set worst [list $sink $ratio_found $largest $middle]
                    }
                    if {$largest > 10.0 * $middle} {
                        lappend misses [format "%s %s %s: the delay steps %.4g s from tr %.6g s to %.6g s, where the median step is %.4g s" \
                            $name $model $sink $largest [lindex $times $at] [lindex $times $at+1] $middle]
                    }
                }
                lassign $worst sink ratio_found largest middle
                puts [format "    %s %s: largest step %.4g s at %s, median step %.4g s, ratio %.3f" $name $model $largest $sink $middle $ratio_found]
            }
        }
        puts [format "    swept in %.1f s" [expr {([clock milliseconds] - $started) / 1000.0}]]
        foreach miss $misses {
            puts "    miss: $miss"
        }
        set misses
    } -result {}

    puts "edm: the failing cases of the former reduction"

    test edm-issue-cases {the committed cases where the former reduction failed, ended above its guess, crossed far late or ended far from the least E, fit soundly and cross where their waveforms do} -body {
        set misses {}
        set started [clock milliseconds]

        # Fit the driver pin and the whole net from a step behind 3 kohm
        set name met1/s15_773115
        set prepared [prepare $name rise]
        set driver [dict get $prepared tree root]
        foreach model {two_segment pi} {
            if {[catch {::jetra::edm::pass [dict get $prepared tree] [dict get $prepared moments] 3000.0 0.0 $model} pass]} {
                lappend misses "$name $model: $pass"
                continue
            }
            lappend misses {*}[faults "$name $model" $pass]
            set fit [dict get $pass nodes $driver fit]
            puts [format "    %s %s, %s: %s, floor %d, y1 %.6g s, y2 %.6g s, E %.6g s" $name $model $driver \
                [dict get $fit method] [dict get $fit floor] [dict get $fit y1] [dict get $fit y2] [dict get $fit error]]
        }

        # Fit net:1 from a step behind 3 kohm. The two-segment response there
        # holds a minimum of E near 2.23e-20 s. The pi model gives another
        # response, whose fit must end at its guess's E or below.
        set name thesis018/s12_1169246_heavy_fast
        set prepared [prepare $name rise]
        foreach model {two_segment pi} {
            if {[catch {::jetra::edm::pass [dict get $prepared tree] [dict get $prepared moments] 3000.0 0.0 $model} pass]} {
                lappend misses "$name $model: $pass"
                continue
            }
            lappend misses {*}[faults "$name $model" $pass]
            set fit [dict get $pass nodes net:1 fit]
            set error [dict get $fit error]
            puts [format "    %s %s, net:1: %s, E %.6g s, at the guess %.6g s" $name $model [dict get $fit method] $error [dict get $fit guess_error]]
            if {$model eq "two_segment" && $error > 2.24e-20} {
                lappend misses [format "%s %s net:1: E %.6g s above 2.24e-20 s" $name $model $error]
            }
            if {$error > [dict get $fit guess_error]} {
                lappend misses [format "%s %s net:1: E %.6g s above %.6g s at the guess" $name $model $error [dict get $fit guess_error]]
            }
        }

        # Cross each sink where its own waveform does
        foreach {name node model} {met1/s17_836467 sink6:A pi thesis018/s10_250461 net:2 two_segment} {
            set prepared [prepare $name rise]
            if {[catch {::jetra::edm::pass [dict get $prepared tree] [dict get $prepared moments] 3000.0 0.0 $model} pass]} {
                lappend misses "$name $model: $pass"
                continue
            }
            lappend misses {*}[faults "$name $model" $pass]
            set values [dict get $pass nodes $node]
            set delay [dict get $values delay]
            set expected [bisection [dict get $values waveform] 0.5]
            set error [expr {[dict get $values t50] / $expected - 1.0}]
            puts [format "    %s %s, %s: delay %.6g s, against the bisection %+.3g, %s" $name $model $node $delay $error [dict get $values fit method]]
            if {!($delay > 0.0 && $delay < 10e-9)} {
                lappend misses [format "%s %s %s: delay %.6g s, not below 10 ns" $name $model $node $delay]
            }
            if {abs($error) > 1e-9} {
                lappend misses [format "%s %s %s: t50 %.12g s against the bisection's %.12g s" $name $model $node [dict get $values t50] $expected]
            }
        }

        # Fit sink4:A2 from an exponential of 20 ps behind 3 kohm
        set name met1/s04_1232598_shielded_slow
        set model two_segment
        set prepared [prepare $name rise]
        if {[catch {::jetra::edm::pass [dict get $prepared tree] [dict get $prepared moments] 3000.0 20e-12 $model} pass]} {
            lappend misses "$name $model: $pass"
        } else {
            lappend misses {*}[faults "$name $model" $pass]
            set fit [dict get $pass nodes sink4:A2 fit]
            set error [dict get $fit error]
            puts [format "    %s %s, sink4:A2: %s, E %.6g s, at the guess %.6g s" $name $model [dict get $fit method] $error [dict get $fit guess_error]]
            if {$error > 7.3e-17} {
                lappend misses [format "%s %s sink4:A2: E %.6g s above 7.3e-17 s" $name $model $error]
            }
        }
        puts [format "    in %.1f s" [expr {([clock milliseconds] - $started) / 1000.0}]]
        foreach miss $misses {
            puts "    miss: $miss"
        }
        set misses
    } -result {}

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
