# Random RC chains

namespace eval ::test::rc_chain {
    variable length 10
    variable ohms {10.0 1000.0}
    variable farads {10e-15 500e-15}
}

# Give the next draw of a 32-bit linear congruential generator held in the
# caller's variable, uniform in [0, 1). Tcl's own rand is left alone, so
# the chains are the same on every machine and whatever else seeds it.
proc ::test::rc_chain::draw {stateName} {
    upvar 1 $stateName state
    set state [expr {(1664525 * $state + 1013904223) % 4294967296}]
    return [expr {$state / 4294967296.0}]
}

# Give the starting state of the generator for a seed
proc ::test::rc_chain::start {seed} {
    if {![string is entier -strict $seed]} {
        error "the seed '$seed' is no integer"
    }
    return [expr {$seed % 4294967296}]
}

# Give one chain drawn from the caller's generator state. Each resistor is
# rounded to 0.01 ohm and each capacitor to 0.001 fF, so the deck holds
# the very values that the tree holds.
proc ::test::rc_chain::make {name stateName} {
    upvar 1 $stateName state
    variable length
    variable ohms
    variable farads
    lassign $ohms low_ohms high_ohms
    lassign $farads low_farads high_farads

    # Draw the elements
    set resistances {}
    set capacitances {}
    for {set k 1} {$k <= $length} {incr k} {
        set r [expr {$low_ohms + ($high_ohms - $low_ohms) * [draw state]}]
        lappend resistances [expr {round($r * 100.0) / 100.0}]
        set c [expr {$low_farads + ($high_farads - $low_farads) * [draw state]}]
        lappend capacitances [expr {round($c * 1e18) / 1e18}]
    }

    # Join the nodes n1 to n10
    set nodes {}
    set resistors {}
    set capacitance [dict create]
    for {set k 1} {$k <= $length} {incr k} {
        lappend nodes n$k
        dict set capacitance n$k [lindex $capacitances [expr {$k - 1}]]
        if {$k > 1} {
            lappend resistors [list n[expr {$k - 1}] n$k [lindex $resistances [expr {$k - 1}]]]
        }
    }
    set far [lindex $nodes end]
    set net [dict create driver n1 sinks [list $far] resistors $resistors capacitance $capacitance]

    # Build the tree and its moments
    set tree [::jetra::tree::build $name $net [dict create $far {rise 0.0 fall 0.0}] rise]
    set moments [::jetra::moments::compute $tree]
    return [dict create name $name nodes $nodes rd [lindex $resistances 0] \
        resistances $resistances capacitances $capacitances tree $tree moments $moments]
}

# Give one chain from a seed
proc ::test::rc_chain::chain {seed {name chain1}} {
    set state [start $seed]
    return [make $name state]
}

# Give count chains, chain1 to chainN, drawn one after another from a seed
proc ::test::rc_chain::chains {seed count} {
    if {![string is entier -strict $count] || $count < 1} {
        error "the count '$count' is no positive integer"
    }
    set state [start $seed]
    set result {}
    for {set k 1} {$k <= $count} {incr k} {
        lappend result [make chain$k state]
    }
    return $result
}

# Give the deck lines of a chain driven from the node source: Rd into n1,
# then R2 to R10 and C1 to C10. Every element and node name carries
# prefix, so that several chains share one deck.
proc ::test::rc_chain::netlist {chain source prefix} {
    set lines [list [format "r%s_d %s %s_n1 %.2f" $prefix $source $prefix [dict get $chain rd]]]
    set k 0
    foreach r [dict get $chain resistances] c [dict get $chain capacitances] {
        incr k
        if {$k > 1} {
            lappend lines [format "r%s_%d %s_n%d %s_n%d %.2f" $prefix $k $prefix [expr {$k - 1}] $prefix $k $r]
        }
        lappend lines [format "c%s_%d %s_n%d 0 %.3ff" $prefix $k $prefix $k [expr {$c * 1e15}]]
    }
    return $lines
}
