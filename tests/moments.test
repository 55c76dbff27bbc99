# Admittance moments, pi models, Elmore delays and the two-segment model

namespace eval ::test::moments {
    namespace import ::tcltest::test
    variable cases [file join $::root tests cases spef]
    variable fixture [file join $::root tests fixtures comparator_registered comparator_registered.spef]

    # Give every tree of the committed cases, the fit cases and the routed
    # fixture. The generated cases load each sink with its rising pin
    # capacitance from case.tcl, and the others load each with 1.5 fF,
    # except that the zero-Cnear case keeps its branches' RC equal.
    variable loads {zero_cnear.spef {load:A 1e-15 other_load:A 2e-15}}
    proc trees {} {
        variable cases
        variable fixture
        variable loads
        set trees {}
        set generated [glob -nocomplain [file join $::root tests cases * * net.spef] [file join $::root tests cases fit * * net.spef]]
        foreach path [concat [lsort [glob -directory $cases *.spef]] [lsort $generated] [list $fixture]] {
            set file [file tail $path]
            set pins [dict create]
            if {$file eq "net.spef"} {
                set channel [open [file join [file dirname $path] case.tcl]]
                set description [regsub -all -line {^#.*$} [read $channel] ""]
                close $channel
                foreach receiver [dict get $description receivers] {
                    dict set loads $path [dict get $receiver instance]:[dict get $receiver pin] [dict get $receiver rise]
                }
                set file $path
            }
            dict for {name net} [dict get [::jetra::spef::read $path] nets] {
                foreach sink [dict get $net sinks] {
                    set load 1.5e-15
                    if {[dict exists $loads $file $sink]} {
                        set load [dict get $loads $file $sink]
                    } elseif {$file eq $path} {
                        error "$path: the sink $sink has no capacitance in case.tcl"
                    }
                    dict set pins $sink [list rise $load fall $load]
                }
                lappend trees [::jetra::tree::build "[file tail [file dirname $path]]/[file tail $path] $name" $net $pins rise]
            }
        }
        return $trees
    }

    # Give the capacitance downstream of a node by walking its subtree
    proc downstream {tree node} {
        set total [dict get $tree capacitance $node]
        foreach child [dict get $tree children $node] {
            set total [expr {$total + [downstream $tree $child]}]
        }
        return $total
    }

    # Give the shape of the admittance downstream of a node: {lumped C} for
    # capacitors alone, {pole K tau} for K s / (1 + tau s), or other
    proc shape {tree node} {
        set own [dict get $tree capacitance $node]
        set children [dict get $tree children $node]
        if {[llength $children] == 0} {
            return [list lumped $own]
        }
        set branches {}
        foreach child $children {
            set ohms [dict get $tree ohms $child]
            set below [shape $tree $child]
            switch -- [lindex $below 0] {
                lumped { lappend branches [list [lindex $below 1] [expr {$ohms * [lindex $below 1]}]] }
                pole {
                    lassign $below -> size time
                    lappend branches [list $size [expr {$time + $ohms * $size}]]
                }
                default { return other }
            }
        }
        set time [lindex $branches 0 1]
        set size 0.0
        foreach branch $branches {
            if {abs([lindex $branch 1] - $time) > 1e-12 * $time} {
                return other
            }
            set size [expr {$size + [lindex $branch 0]}]
        }
        if {$own != 0.0} {
            return other
        }
        return [list pole $size $time]
    }

    # Tell whether two values agree to a relative tolerance
    proc near {a b {share 1e-12}} {
        return [expr {abs($a - $b) <= $share * max(abs($a), abs($b))}]
    }

    # Give a value rounded for comparison with a hand value
    proc round {value} {
        return [format %.6g $value]
    }

    variable all [trees]
    puts "moments: [llength $all] trees of the committed and fit cases and the fixture"

    test moments-y1-downstream {y1 equals the downstream capacitance at every node of every tree} {
        set misses {}
        set nodes 0
        foreach tree $all {
            set result [::jetra::moments::compute $tree]
            foreach node [dict get $tree order] {
                incr nodes
                set y1 [lindex [dict get $result $node moments] 0]
                if {![near $y1 [downstream $tree $node]]} {
                    lappend misses "[dict get $tree net] $node"
                }
            }
        }
        puts "moments: y1 checked at $nodes nodes"
        set misses
    } {}

    test moments-pi-invariant {every non-leaf node's pi model follows from its moments with every element positive, and Cnear is zero exactly where a node without a capacitor sees one time constant} {
        set misses {}
        set counts {pi 0 leaf 0 zero 0}
        foreach tree $all {
            set result [::jetra::moments::compute $tree]
            foreach node [dict get $tree order] {
                set pi [dict get $result $node pi]
                lassign [dict get $result $node moments] y1 y2 y3
                set below [expr {[downstream $tree $node] - [dict get $tree capacitance $node]}]
                if {[dict get $pi leaf]} {
                    dict incr counts leaf
                    if {$below != 0.0} {
                        lappend misses "[dict get $tree net] $node: a leaf with $below F below it"
                    }
                    continue
                }
                dict incr counts pi
                set cfar [expr {$y2 * $y2 / $y3}]
                if {![near [dict get $pi cfar] $cfar] || ![near [dict get $pi r] [expr {-$y3 * $y3 / ($y2 * $y2 * $y2)}]]
                        || [dict get $pi cfar] <= 0 || [dict get $pi r] <= 0} {
                    lappend misses "[dict get $tree net] $node: Cfar or R"
                }
                if {[lindex [shape $tree $node] 0] eq "pole"} {
                    dict incr counts zero
                    if {[dict get $pi cnear] != 0.0 || ![dict get $pi zero]} {
                        lappend misses "[dict get $tree net] $node: Cnear [dict get $pi cnear] is not zero"
                    }
                } elseif {[dict get $pi cnear] <= 0 || ![near [dict get $pi cnear] [expr {$y1 - $cfar}] 1e-9]} {
                    lappend misses "[dict get $tree net] $node: Cnear [dict get $pi cnear]"
                }
            }
        }
        puts "moments: [dict get $counts pi] pi models, [dict get $counts leaf] leaves, [dict get $counts zero] with Cnear zero"
        set misses
    } {}

    test moments-elmore-paths {every node's Elmore delay is the sum along its path of each resistor times its downstream capacitance} {
        set misses {}
        foreach tree $all {
            set result [::jetra::moments::compute $tree]
            foreach node [dict get $tree order] {
                set sum 0.0
                for {set at $node} {[dict get $tree parent $at] ne ""} {set at [dict get $tree parent $at]} {
                    set sum [expr {$sum + [dict get $tree ohms $at] * [downstream $tree $at]}]
                }
                if {![near [dict get $result $node elmore] $sum 1e-9] && $sum != [dict get $result $node elmore]} {
                    lappend misses "[dict get $tree net] $node"
                }
            }
        }
        set misses
    } {}

    puts "moments: parallel branches"

    # The split at wire:1 has the near load (300 ohm to 2 fF) on one side
    # and 120 ohm, 1 fF, 80 ohm and 4 fF on the other
    test moments-parallel-add {parallel branches add moment by moment, in both orders} {
        set near_branch [::jetra::moments::through 300 {2e-15 0.0 0.0 0.0}]
        set far_branch [::jetra::moments::through 120 [::jetra::moments::add {1e-15 0.0 0.0 0.0} \
            [::jetra::moments::through 80 {4e-15 0.0 0.0 0.0}]]]
        set expected [::jetra::moments::add {2e-15 0.0 0.0 0.0} [::jetra::moments::add $near_branch $far_branch]]
        set found {}
        foreach file {split.spef split_reversed.spef} {
            set net [dict get [::jetra::spef::read [file join $cases $file]] nets wire]
            set tree [::jetra::tree::build $file $net {near_load:A {rise 0 fall 0} far_load:A {rise 0 fall 0}} rise]
            lappend found [lmap a [dict get [::jetra::moments::compute $tree] wire:1 moments] b $expected {near $a $b}]
        }
        list {*}$found [expr {[::jetra::moments::add $near_branch $far_branch] eq [::jetra::moments::add $far_branch $near_branch]}]
    } {{1 1 1 1} {1 1 1 1} 1}

    puts "moments: the three-node tree by hand"

    # driver:Y 1 fF, 100 ohm, wire:1 2 fF, 200 ohm, load:A 3 fF. By hand,
    # at wire:1: y = 5e-15, -1.8e-27, 1.08e-39, -6.48e-52. At the driver:
    # y1 = 6e-15, y2 = -1.8e-27 - 100 (5e-15)^2 = -4.3e-27,
    # y3 = 1.08e-39 + 2 100 5e-15 1.8e-27 + 100^2 (5e-15)^3 = 4.13e-39,
    # y4 = -6.48e-52 - 100 (1.08e-53 + 3.24e-54) - 3 100^2 (5e-15)^2 1.8e-27
    #      - 100^3 (5e-15)^4 = -4.027e-51.
    # Cfar = y2^2 / y3 = 4.47700e-15, Cnear = 1.52300e-15, R = 214.533 ohm.
    # Elmore: 100 5e-15 = 0.5 ps at wire:1, 0.5 ps + 200 3e-15 = 1.1 ps at load:A.
    variable hand [::jetra::moments::compute [::jetra::tree::build three_node \
        [dict get [::jetra::spef::read [file join $cases three_node.spef]] nets wire] {load:A {rise 0 fall 0}} rise]]

    test moments-hand-moments {the moments at the driver and the inner node match the hand calculation} {
        lmap node {wire:1 driver:Y} {lmap value [dict get $hand $node moments] {round $value}}
    } {{5e-15 -1.8e-27 1.08e-39 -6.48e-52} {6e-15 -4.3e-27 4.13e-39 -4.027e-51}}

    test moments-hand-pi {the pi model at the driver matches the hand calculation} {
        set pi [dict get $hand driver:Y pi]
        list [round [dict get $pi cfar]] [round [dict get $pi cnear]] [round [dict get $pi r]] [dict get $hand load:A pi]
    } {4.477e-15 1.523e-15 214.533 {leaf 1}}

    test moments-hand-elmore {the Elmore delays match the hand calculation} {
        lmap node {driver:Y wire:1 load:A} {round [dict get $hand $node elmore]}
    } {0 5e-13 1.1e-12}

    test moments-two-segment-hand {the two-segment model of the driver has the driver's own four moments} {
        set model [::jetra::moments::two_segment [dict get $hand driver:Y moments]]
        list [lmap key {r1 c1 r2 c2} {round [dict get $model $key]}] \
            [lmap a [::jetra::moments::of_two_segment $model] b [dict get $hand driver:Y moments] {near $a $b 1e-9}]
    } {{22.7948 2.05152e-15 223.173 3.94848e-15} {1 1 1 1}}

    test moments-two-segment-fixture {the two-segment model of every fixture net that it fits has the driver pin's four moments} {
        set fitted 0
        set failed 0
        set misses {}
        foreach tree $all {
            set moments [dict get [::jetra::moments::compute $tree] [dict get $tree root] moments]
            set model [::jetra::moments::two_segment $moments]
            if {[dict exists $model failed]} {
                incr failed
                continue
            }
            incr fitted
            if {[lmap a [::jetra::moments::of_two_segment $model] b $moments {near $a $b 1e-6}] ne {1 1 1 1}} {
                lappend misses [dict get $tree net]
            }
        }
        puts "moments: the two-segment model fits $fitted trees, and $failed give a non-positive element"
        set misses
    } {}

    # One resistor between two capacitors is a pi model already, so the fit
    # leaves R1 within rounding of zero, which is not positive
    test moments-two-segment-pi {a downstream that is one pi model is reported as a failed fit} {
        set moments [::jetra::moments::add {1e-15 0.0 0.0 0.0} [::jetra::moments::through 100 {2e-15 0.0 0.0 0.0}]]
        dict exists [::jetra::moments::two_segment $moments] failed
    } 1

    puts "moments: zero Cnear and refused pi models"

    # The driver pin and wire:1 have no capacitor. With 1 fF and 2 fF on the
    # loads, both branches of wire:1 have RC = 0.6 ps.
    test moments-zero-cnear-case {the committed case's driver pin and inner node have Cnear zero and are not refused} {
        set tree [::jetra::tree::build zero_cnear [dict get [::jetra::spef::read [file join $cases zero_cnear.spef]] nets wire] \
            {load:A {rise 1e-15 fall 1e-15} other_load:A {rise 2e-15 fall 2e-15}} rise]
        set result [::jetra::moments::compute $tree]
        lmap node {driver:Y wire:1} {
            set pi [dict get $result $node pi]
            list [dict get $pi cnear] [dict get $pi zero] [round [dict get $pi cfar]]
        }
    } {{0.0 1 9e-15} {0.0 1 9e-15}}

    test moments-pi-refused {moments that give no positive pi model fail with the net and node} -body {
        ::jetra::moments::pi {1e-15 1e-27 1e-39 0.0} "test net, node n1"
    } -returnCodes error -match glob -result {test net, node n1: the moments y2 = 1e-27 and y3 = 1e-39 give no pi model}

    test moments-pi-negative-cnear {a Cnear below zero past rounding fails} -body {
        ::jetra::moments::pi {1e-15 -2e-27 1e-39 0.0} "test net, node n2"
    } -returnCodes error -match glob -result {test net, node n2: the pi model has Cnear *}
}

namespace delete ::test::moments
