# RC tree of a net

namespace eval ::jetra::tree {}

# Build the RC tree of a net that ::jetra::spef::read gave. pins gives each
# sink pin's capacitance in farads by edge, as {pin {rise C fall C}}, and
# an output port is a sink in the same table. Gives a dict of net, edge,
# root (the driver), order (every parent before its children), parent,
# ohms (the resistor from the parent), depth (resistors from the driver),
# children, capacitance (wire and pin, in farads) and sinks.
proc ::jetra::tree::build {name net pins edge} {
    if {$edge ni {rise fall}} {
        error "$name: the edge '$edge' is neither rise nor fall"
    }
    set root [dict get $net driver]

    # Join each node to its neighbours
    set adjacent [dict create]
    foreach resistor [dict get $net resistors] {
        lassign $resistor from to ohms
        dict lappend adjacent $from [list $to $ohms]
        dict lappend adjacent $to [list $from $ohms]
    }

    # Walk from the driver, parents first
    set parent [dict create $root ""]
    set ohms [dict create $root 0.0]
    set depth [dict create $root 0]
    set children [dict create $root {}]
    set order [list $root]
    for {set k 0} {$k < [llength $order]} {incr k} {
        set node [lindex $order $k]
        if {![dict exists $adjacent $node]} {
            continue
        }
        foreach pair [dict get $adjacent $node] {
            lassign $pair next resistance
            if {$next eq [dict get $parent $node]} {
                continue
            }
            if {[dict exists $parent $next]} {
                error "$name: the resistors close a loop at $next"
            }
            dict set parent $next $node
            dict set ohms $next $resistance
            dict set depth $next [expr {[dict get $depth $node] + 1}]
            dict set children $next {}
            dict lappend children $node $next
            lappend order $next
        }
    }

    # Add each sink pin's capacitance to the wire's
    set capacitance [dict get $net capacitance]
    foreach node [dict keys $capacitance] {
        if {![dict exists $parent $node]} {
            error "$name: no resistor joins the node $node to the driver $root"
        }
    }
    foreach sink [dict get $net sinks] {
        if {![dict exists $pins $sink $edge]} {
            error "$name: the sink $sink has no $edge capacitance"
        }
        set load [dict get $pins $sink $edge]
        if {![string is double -strict $load] || $load < 0} {
            error "$name: the sink $sink has the $edge capacitance '$load'"
        }
        dict set capacitance $sink [expr {[dict get $capacitance $sink] + $load}]
    }
    return [dict create net $name edge $edge root $root order $order parent $parent \
        ohms $ohms depth $depth children $children capacitance $capacitance sinks [dict get $net sinks]]
}
