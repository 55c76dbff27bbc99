# Exponential delay metric pass

namespace eval ::jetra::edm {}

# Give the response at the driver pin of a source behind rd, with the pi
# model of the pin's moments or with the two-segment model. Gives a dict
# of waveform, model (the one used) and reason, where the two-segment fit
# failed and the pi model stood in.
proc ::jetra::edm::pin {input rd moments model where} {
    set reason ""
    if {$model eq "two_segment"} {
        set fitted [::jetra::moments::two_segment [dict get $moments moments]]
        if {![dict exists $fitted failed]} {
            return [dict create waveform [::jetra::response::tap $input $rd $fitted $where] model two_segment reason ""]
        }
        set reason [dict get $fitted failed]
    }
    return [dict create waveform [branch $input $rd $moments $where] model pi reason $reason]
}

# Give the response at a node of an input through the resistor into it,
# with the node's own pi model downstream, or its capacitor at a leaf
proc ::jetra::edm::branch {input ohms moments where} {
    set pi [dict get $moments pi]
    if {[dict get $pi leaf]} {
        return [::jetra::response::leaf $input $ohms [lindex [dict get $moments moments] 0] $where]
    }
    return [::jetra::response::segment $input $ohms [dict get $pi cnear] [dict get $pi r] [dict get $pi cfar] $where]
}

# Give a reduced waveform's crossings as a dict of t50, estimate (the
# thesis's quadratic at 50%) and the 10-90 and 20-80 slews
proc ::jetra::edm::crossings {waveform where} {
    lassign [::jetra::crossing::levels $waveform {0.5 0.1 0.9 0.2 0.8} $where] middle low high lower upper
    return [dict create t50 [lindex $middle 0] estimate [lindex $middle 1] \
        slew_10_90 [expr {[lindex $high 0] - [lindex $low 0]}] slew_20_80 [expr {[lindex $upper 0] - [lindex $lower 0]}]]
}

# Run the exponential delay metric over a tree from a source 1 - exp(-t/tr)
# behind rd at the driver pin, with the driver pin's downstream as its pi
# model or its two-segment model. rd = 0 puts the source at the pin itself,
# and tr = 0 makes it a step. Each node's reduced waveform drives the
# two-segment network of each child. Gives a dict of model (the pin's model
# used), reason (why the pi model stood in, or empty) and nodes, a dict
# from each node to its waveform, fit, t50, delay (from the source's 50%
# crossing at tr ln 2), estimate (the quadratic's delay), slew_10_90 and
# slew_20_80. A context, such as the edge and input slew, goes into every
# error between the net and the node. Where only lists nodes, the others
# get their fit and waveform but no crossings, as a stage needs none at an
# inner node.
proc ::jetra::edm::pass {tree moments rd tr model {context ""} {only {}}} {
    set place [dict get $tree net]
    if {$context ne ""} {
        set place "$place, $context"
    }
    set root [dict get $tree root]
    foreach {label value} [list rd $rd tr $tr] {
        if {![string is double -strict $value] || $value < 0.0} {
            error "$place: the source's $label '$value' is no number at or above zero"
        }
    }
    set input [list [list 0.5 $tr 0] [list 0.5 $tr 0]]
    set origin [expr {$tr * log(2.0)}]
    set nodes [dict create]

    # Driver pin
    set where "$place, node $root"
    if {$model ni {pi two_segment}} {
        error "$where: the driver-pin model '$model' is neither pi nor two_segment"
    }
    set used $model
    set reason ""
    if {$rd == 0.0} {
        set fit [dict create waveform $input method source bound 0]
    } else {
        set response [pin $input $rd [dict get $moments $root] $model $where]
        set used [dict get $response model]
        set reason [dict get $response reason]
        set fit [::jetra::reduce::fit [dict get $response waveform] $where]
    }
    dict set nodes $root [dict create fit $fit]

    # Every other node from its parent's reduced waveform
    foreach node [lrange [dict get $tree order] 1 end] {
        set where "$place, node $node"
        set parent [dict get $tree parent $node]
        set response [branch [dict get $nodes $parent fit waveform] [dict get $tree ohms $node] [dict get $moments $node] $where]
        dict set nodes $node [dict create fit [::jetra::reduce::fit $response $where]]
    }

    # Crossings of every node, or of those asked for
    dict for {node values} $nodes {
        set waveform [dict get $values fit waveform]
        if {[llength $only] && $node ni $only} {
            dict set nodes $node waveform $waveform
            continue
        }
        if {$tr == 0.0 && $rd == 0.0 && $node eq $root} {
            set found [dict create t50 0.0 estimate 0.0 slew_10_90 0.0 slew_20_80 0.0]
        } else {
            set found [crossings $waveform "$place, node $node"]
        }
        dict set nodes $node [dict merge $values $found [dict create waveform $waveform \
            delay [expr {[dict get $found t50] - $origin}] \
            estimate [expr {[dict get $found estimate] - $origin}]]]
    }
    return [dict create model $used reason $reason nodes $nodes]
}
