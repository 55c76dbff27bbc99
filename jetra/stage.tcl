# Stage results of a net

namespace eval ::jetra::stage {
    variable windows {slew_20_80 {0.2 0.8} slew_10_90 {0.1 0.9}}
}

# Give the tree of a net without wire: its driver pin alone, holding every
# sink's capacitance at the edge. The sinks sit at the driver pin.
proc ::jetra::stage::bare {name driver sinks pins edge} {
    set load 0.0
    foreach sink $sinks {
        if {![dict exists $pins $sink $edge]} {
            error "$name: the sink $sink has no $edge capacitance"
        }
        set load [expr {$load + [dict get $pins $sink $edge]}]
    }
    return [dict create net $name edge $edge root $driver order [list $driver] \
        parent [dict create $driver ""] ohms [dict create $driver 0.0] depth [dict create $driver 0] \
        children [dict create $driver {}] capacitance [dict create $driver $load] sinks $sinks]
}

# Give the node of a tree at which a sink's waveform is read: the sink's
# own node, or the driver pin in a tree without wire
proc ::jetra::stage::node {tree sink} {
    if {[dict exists $tree parent $sink]} {
        return $sink
    }
    return [dict get $tree root]
}

# Run EDM from a step at the driver pin, which gives the wire's own slew at
# every node
proc ::jetra::stage::step {tree moments} {
    return [::jetra::edm::pass $tree $moments 0.0 0.0 pi "[dict get $tree edge] step" [measured $tree]]
}

# Give a slew in seconds as picoseconds for a message, or quoted as it came
# where it is no number
proc ::jetra::stage::picoseconds {slew} {
    if {[catch {format %.4g [expr {$slew * 1e12}]} value]} {
        return '$slew'
    }
    return "$value ps"
}

# Give the slews of a linear ramp whose slew between the library's
# thresholds (share of the swing) is slew
proc ::jetra::stage::ramp {slew share} {
    variable windows
    set result [dict create]
    dict for {name levels} $windows {
        lassign $levels low high
        dict set result $name [expr {$slew * ($high - $low) / $share}]
    }
    return $result
}

# Give the nodes whose crossings a stage reads, the driver pin and the
# node of every sink
proc ::jetra::stage::measured {tree} {
    return [lsort -unique [concat [list [dict get $tree root]] [lmap sink [dict get $tree sinks] {node $tree $sink}]]]
}

# Give every sink's results from the pass of the driving source and the
# step pass: the interconnect delay from the driver pin's 50% crossing,
# the stage delay from the input's, and each window's slew as the driver
# pin's slew and the wire's step slew added in quadrature, with the slews
# of EDM's own waveform beside them
proc ::jetra::stage::sinks {tree pass step pin} {
    variable windows
    set root [dict get $tree root]
    set pin_time [dict get $pass nodes $root t50]
    set result [dict create]
    foreach sink [dict get $tree sinks] {
        set node [node $tree $sink]
        set values [dict get $pass nodes $node]
        set interconnect [expr {[dict get $values t50] - $pin_time}]
        set found [dict create interconnect $interconnect \
            stage [expr {[dict get $pin delay] + $interconnect}]]
        foreach name [dict keys $windows] {
            set wire [expr {$node eq $root ? 0.0 : [dict get $step nodes $node $name]}]
            dict set found $name [expr {hypot([dict get $pin $name], $wire)}]
            dict set found edm_$name [dict get $values $name]
            dict set found step_$name $wire
        }
        dict set result $sink $found
    }
    return $result
}

# Give the stage of a net driven by a cell at one arc, output edge and
# input slew. arc is {cell output related}. The driver is fitted from the
# tables, EDM runs its source over the tree, and the driver-pin delay is
# the source's start t0 after the input's 50% crossing plus the pin's own
# 50% crossing. step is the tree's step pass.
proc ::jetra::stage::cell {tables arc edge slew tree moments step model rule} {
    set context "[lindex $arc 0] [lindex $arc 2] to [lindex $arc 1] $edge, input slew [picoseconds $slew]"
    set where "[dict get $tree net], $context"
    set root [dict get $tree root]
    set fit [::jetra::driver::fit $tables $arc $edge $slew [dict get $moments $root] $model $rule $where]
    set pass [::jetra::edm::pass $tree $moments [dict get $fit rd] [dict get $fit tr] $model $context [measured $tree]]
    set pin_values [dict get $pass nodes $root]
    set pin [dict create delay [expr {[dict get $fit t0] + [dict get $pin_values t50]}] \
        table_delay [dict get $fit delay] \
        slew_20_80 [dict get $fit slew_20_80] slew_10_90 [dict get $fit slew_10_90] \
        edm_slew_20_80 [dict get $pin_values slew_20_80] edm_slew_10_90 [dict get $pin_values slew_10_90]]
    set kept [dict create]
    foreach key {rule rd tr t0 clipped ceff_delay ceff_slew_20_80 ceff_slew_10_90 model reason steps method} {
        dict set kept $key [dict get $fit $key]
    }
    return [dict create driver cell arc $arc edge $edge input_slew $slew fit $kept pin $pin \
        sinks [sinks $tree $pass $step $pin] outside [dict get $fit outside]]
}

# Give the stage of a net driven by an input port, an ideal ramp whose
# slew between the library's thresholds is slew. EDM drives the tree from
# the exponential of the same 20-80 time at the pin, and the driver pin's
# slews are the ramp's own.
proc ::jetra::stage::port {port edge slew share tree moments step model} {
    if {![string is double -strict $slew] || $slew < 0.0 || $slew == Inf} {
        error "[dict get $tree net]: the input port $port has the slew '$slew'"
    }
    set tr [expr {$slew / log(4.0)}]
    set pass [::jetra::edm::pass $tree $moments 0.0 $tr $model "port $port $edge, input slew [picoseconds $slew]" [measured $tree]]
    set root [dict get $tree root]
    set pin [dict merge [dict create delay 0.0 table_delay 0.0] [ramp $slew $share] \
        [dict create edm_slew_20_80 [dict get $pass nodes $root slew_20_80] \
            edm_slew_10_90 [dict get $pass nodes $root slew_10_90]]]
    return [dict create driver port arc [list $port] edge $edge input_slew $slew fit {} pin $pin \
        sinks [sinks $tree $pass $step $pin] outside {}]
}
