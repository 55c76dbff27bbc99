# RC trees: order, depths, sink capacitances and ports

namespace eval ::test::tree {
    namespace import ::tcltest::test
    variable cases [file join $::root tests cases spef]

    # Give a net of a case
    proc net {file name} {
        variable cases
        return [dict get [::jetra::spef::read [file join $cases $file]] nets $name]
    }

    puts "tree: order and depths"

    test tree-order {every parent comes before its children, and depths count resistors from the driver} {
        set tree [::jetra::tree::build split [net split.spef wire] \
            {near_load:A {rise 0 fall 0} far_load:A {rise 0 fall 0}} rise]
        set order [dict get $tree order]
        set parents_first 1
        foreach node $order {
            set parent [dict get $tree parent $node]
            if {$parent ne "" && [lsearch -exact $order $parent] > [lsearch -exact $order $node]} {
                set parents_first 0
            }
        }
        list [dict get $tree root] $parents_first [lsort [lmap node $order {list $node [dict get $tree depth $node]}]]
    } {driver:Y 1 {{driver:Y 0} {far_load:A 3} {near_load:A 2} {wire:1 1} {wire:2 2}}}

    test tree-order-reversed {the resistors' order in the file changes no parent, depth or resistance} {
        set trees [lmap file {split.spef split_reversed.spef} {
            set tree [::jetra::tree::build split [net $file wire] \
                {near_load:A {rise 0 fall 0} far_load:A {rise 0 fall 0}} rise]
            lsort [lmap node [dict get $tree order] {
                list $node [dict get $tree parent $node] [dict get $tree depth $node] [dict get $tree ohms $node]}]
        }]
        expr {[lindex $trees 0] eq [lindex $trees 1]}
    } 1

    puts "tree: sink capacitances"

    test tree-sink-edge {each sink's capacitance is added by the edge, unequal for rise and fall} {
        set pins {near_load:A {rise 1e-15 fall 3e-15} far_load:A {rise 5e-15 fall 7e-15}}
        lmap edge {rise fall} {
            set tree [::jetra::tree::build split [net split.spef wire] $pins $edge]
            lmap node {near_load:A far_load:A wire:1} {format %.6g [dict get $tree capacitance $node]}
        }
    } {{3e-15 9e-15 2e-15} {5e-15 1.1e-14 2e-15}}

    test tree-sink-missing {a sink without a capacitance for the edge fails with the net and pin} -body {
        ::jetra::tree::build split [net split.spef wire] {near_load:A {rise 1e-15 fall 3e-15} far_load:A {rise 5e-15}} fall
    } -returnCodes error -result {split: the sink far_load:A has no fall capacitance}

    test tree-sink-garbled {a sink capacitance that is not a number fails} -body {
        ::jetra::tree::build split [net split.spef wire] {near_load:A {rise x fall 3e-15} far_load:A {rise 5e-15 fall 1e-15}} rise
    } -returnCodes error -result {split: the sink near_load:A has the rise capacitance 'x'}

    test tree-edge-unknown {an edge that is neither rise nor fall fails} -body {
        ::jetra::tree::build split [net split.spef wire] {} both
    } -returnCodes error -result {split: the edge 'both' is neither rise nor fall}

    puts "tree: ports"

    test tree-input-port {an input port drives its net} {
        set tree [::jetra::tree::build in [net ports.spef in] {buffer:A {rise 2e-15 fall 2e-15}} rise]
        list [dict get $tree root] [dict get $tree order] [format %.6g [dict get $tree capacitance buffer:A]]
    } {in {in in:1 buffer:A} 3e-15}

    test tree-output-port {an output port is a sink whose capacitance the caller gives} {
        set tree [::jetra::tree::build out [net ports.spef out] {out {rise 4e-15 fall 6e-15}} fall]
        list [dict get $tree root] [dict get $tree sinks] [format %.6g [dict get $tree capacitance out]]
    } {buffer:Y out 7e-15}
}

namespace delete ::test::tree
