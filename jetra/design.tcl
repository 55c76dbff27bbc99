# Stages of a whole design

namespace eval ::jetra::design {}

################################################################
# Netlist

# Give a pin's role on its net: a cell output and an input port drive it,
# and a cell input and an output port load it
proc ::jetra::design::role {record} {
    switch -- [dict get $record kind]/[dict get $record direction] {
        cell/output - port/input { return driver }
        cell/input - port/output { return sink }
    }
    return other
}

# Tell whether a pin holds a constant logic value
proc ::jetra::design::constant {record} {
    return [expr {[dict exists $record constant] && [dict get $record constant] in {0 1}}]
}

# Sort a design's nets. Gives a dict of nets, each a dict of its driver pin
# and sinks, and left_out, each net that is not computed with its reason. A
# net with loads and no driver, or with two drivers, or a pin that is
# neither, fails.
proc ::jetra::design::classify {design} {
    set nets [dict create]
    set left_out [dict create]
    dict for {net record} [dict get $design nets] {
        set drivers {}
        set sinks {}
        set constants 0
        set pins [dict get $record pins]
        foreach pin $pins {
            set pin_record [dict get $design pins $pin]
            switch -- [role $pin_record] {
                driver { lappend drivers $pin }
                sink { lappend sinks $pin }
                default { error "$net: the pin $pin is neither a driver nor a load" }
            }
            incr constants [constant $pin_record]
        }
        if {[llength $pins] == 0} {
            dict set left_out $net "it connects no pin"
            continue
        }

        # A tie net, or a net that the constants fix, as OpenSTA leaves it out
        if {$constants == [llength $pins]} {
            dict set left_out $net "it is constant"
            continue
        }
        if {[llength $drivers] == 0} {
            error "$net has loads but no driver: [join [lsort -dictionary $sinks] {, }]"
        }
        if {[llength $drivers] > 1} {
            error "$net has [llength $drivers] drivers, [join [lsort -dictionary $drivers] {, }]"
        }
        dict set nets $net [dict create driver [lindex $drivers 0] sinks [lsort -dictionary $sinks]]
    }
    return [dict create nets $nets left_out $left_out]
}

# Give each instance's input pins
proc ::jetra::design::inputs {design} {
    set found [dict create]
    dict for {pin record} [dict get $design pins] {
        if {[dict get $record kind] eq "cell" && [dict get $record direction] eq "input"} {
            dict lappend found [dict get $record instance] $pin
        }
    }
    return $found
}

# Give the nets in topological order, each after every net that feeds its
# driver, and ties by name. A loop fails with its nets and those after it.
proc ::jetra::design::order {design nets} {
    set inputs_of [inputs $design]
    set waiting [dict create]
    set users [dict create]
    foreach net [dict keys $nets] {
        set record [dict get $design pins [dict get $nets $net driver]]
        set inputs {}
        if {[dict get $record kind] eq "cell" && [dict exists $inputs_of [dict get $record instance]]} {
            foreach pin [dict get $inputs_of [dict get $record instance]] {
                set feeding [dict get $design pins $pin net]
                if {[dict exists $nets $feeding]} {
                    lappend inputs $feeding
                }
            }
        }
        set inputs [lsort -unique $inputs]
        dict set waiting $net [llength $inputs]
        foreach input $inputs {
            dict lappend users $input $net
        }
    }
    set ready [lsort -dictionary [dict keys [dict filter $waiting value 0]]]
    set order {}
    while {[llength $ready] > 0} {
        set ready [lassign $ready net]
        lappend order $net
        if {![dict exists $users $net]} {
            continue
        }
        set released {}
        foreach user [dict get $users $net] {
            dict incr waiting $user -1
            if {[dict get $waiting $user] == 0} {
                lappend released $user
            }
        }
        set ready [lsort -dictionary [concat $ready $released]]
    }
    if {[llength $order] < [dict size $nets]} {
        set loop [lmap net [dict keys $nets] {expr {$net in $order ? [continue] : $net}}]
        error "the nets [join [lsort -dictionary $loop] {, }] lie on a loop or after one"
    }
    return $order
}

################################################################
# Parasitics

# Give a SPEF name without its escapes
proc ::jetra::design::unescape {name} {
    return [regsub -all {\\(.)} $name {\1}]
}

# Give a SPEF pin's name as the netlist writes it: an instance pin with
# the divider in place of the delimiter, and escapes dropped
proc ::jetra::design::pin_name {spef pin record} {
    set name [unescape $pin]
    if {[dict get $record kind] eq "I"} {
        set delimiter [dict get $spef delimiter]
        set at [string last $delimiter $name]
        set name [string range $name 0 [expr {$at - 1}]]/[string range $name [expr {$at + 1}] end]
    }
    return $name
}

# Give a SPEF net with its pins renamed as the netlist names them
proc ::jetra::design::rename {spef net} {
    set names [dict create]
    dict for {pin record} [dict get $net pins] {
        dict set names $pin [pin_name $spef $pin $record]
    }
    set renamed [dict create]
    foreach key {pins capacitance} {
        set values [dict create]
        dict for {node value} [dict get $net $key] {
            dict set values [expr {[dict exists $names $node] ? [dict get $names $node] : $node}] $value
        }
        dict set renamed $key $values
    }
    set resistors [lmap resistor [dict get $net resistors] {
        lassign $resistor from to ohms
        foreach end {from to} {
            if {[dict exists $names [set $end]]} {
                set $end [dict get $names [set $end]]
            }
        }
        list $from $to $ohms
    }]
    return [dict merge $net $renamed [dict create resistors $resistors \
        driver [dict get $names [dict get $net driver]] \
        sinks [lmap sink [dict get $net sinks] {dict get $names $sink}]]]
}

# Check a SPEF against the netlist: every SPEF net is a net of the design,
# and a computed net's SPEF pins are the netlist's. Gives the SPEF's nets
# renamed.
proc ::jetra::design::parasitics {spef design nets} {
    set found [dict create]
    if {$spef eq ""} {
        return $found
    }
    dict for {written_net record} [dict get $spef nets] {
        set net [unescape $written_net]
        if {![dict exists $design nets $net]} {
            error "$net: the SPEF net is not a net of the netlist"
        }
        set renamed [rename $spef $record]
        if {[dict exists $nets $net]} {
            set netlist [lsort [dict get $design nets $net pins]]
            set written [lsort [dict keys [dict get $renamed pins]]]
            if {$netlist ne $written} {
                error "$net: the SPEF connects [join $written {, }], where the netlist connects [join $netlist {, }]"
            }
        }
        dict set found $net $renamed
    }
    return $found
}

################################################################
# Stages

# Give each sink's capacitance by edge: a cell input's from the Liberty and
# an output port's from its SDC load
proc ::jetra::design::loads {design library net sinks} {
    set found [dict create]
    foreach sink $sinks {
        set record [dict get $design pins $sink]
        if {[dict get $record kind] eq "port"} {
            set load 0.0
            if {[dict exists $design loads $sink]} {
                set load [dict get $design loads $sink]
            }
            dict set found $sink [dict create rise $load fall $load]
            continue
        }
        set cell [dict get $record cell]
        set port [dict get $record port]
        foreach edge {rise fall} {
            if {![dict exists $library inputs $cell $port $edge]} {
                error "$net: the sink $sink has no $edge capacitance in the Liberty for $cell $port"
            }
            dict set found $sink $edge [dict get $library inputs $cell $port $edge]
        }
    }
    return $found
}

# Give the input edge of an arc for an output edge
proc ::jetra::design::in_edge {library arc edge where} {
    if {![dict exists $library senses $arc]} {
        error "$where: [lindex $arc 0] [lindex $arc 2] to [lindex $arc 1] has no timing_sense"
    }
    switch -- [dict get $library senses $arc] {
        negative_unate { return [dict get {rise fall fall rise} $edge] }
        positive_unate { return $edge }
    }
    error "$where: [lindex $arc 0] [lindex $arc 2] to [lindex $arc 1] is non_unate, which is not computed"
}

# Give the arcs into a driving cell's output: the related input pins that
# the Liberty times and that are not constant
proc ::jetra::design::arcs {design library driver} {
    set record [dict get $design pins $driver]
    set cell [dict get $record cell]
    set output [dict get $record port]
    set found {}
    foreach key [dict keys [dict get $library tables] [list $cell $output * rise delay]] {
        set related [lindex $key 2]
        set pin [dict get $record instance]/$related
        if {![dict exists $design pins $pin] || [constant [dict get $design pins $pin]]} {
            continue
        }
        lappend found [list $cell $output $related] $pin
    }
    return $found
}

# Give the 20-80 slew at a pin for an edge from the results so far, this
# run's first
proc ::jetra::design::slew_at {design results pin edge net} {
    set feeding [dict get $design pins $pin net]
    foreach source $results {
        if {[dict exists $source nets $feeding slews $pin $edge]} {
            return [dict get $source nets $feeding slews $pin $edge slew_20_80]
        }
    }
    error "$net: the input pin $pin has no slew, since its net $feeding has not been computed"
}

# Give, from a net's stages, each sink's worst slew of each window over
# the arcs and its largest interconnect delay over them, by edge
proc ::jetra::design::combine {stages} {
    set slews [dict create]
    set interconnect [dict create]
    dict for {key stage} $stages {
        set edge [lindex $key 1]
        dict for {sink values} [dict get $stage sinks] {
            foreach window {slew_20_80 slew_10_90} {
                if {![dict exists $slews $sink $edge $window] || [dict get $values $window] > [dict get $slews $sink $edge $window]} {
                    dict set slews $sink $edge $window [dict get $values $window]
                }
            }
            if {![dict exists $interconnect $sink $edge] || [dict get $values interconnect] > [dict get $interconnect $sink $edge]} {
                dict set interconnect $sink $edge [dict get $values interconnect]
            }
        }
    }
    return [list $slews $interconnect]
}

# Compute one net. Gives a dict of driver, kind, cell, wire, nodes (of its
# tree, the driver pin alone without wire), sinks, loads, stages (keyed by
# arc and edge), slews (the worst of each window over the arcs, by sink
# and edge) and interconnect (the largest over the arcs, by sink and edge).
proc ::jetra::design::net {design library parasitics nets net model rule earlier} {
    set driver [dict get $nets $net driver]
    set sinks [dict get $nets $net sinks]
    set record [dict get $design pins $driver]
    set loads [loads $design $library $net $sinks]
    set wire [dict exists $parasitics $net]
    set stages [dict create]
    foreach edge {rise fall} {
        if {$wire} {
            set tree [::jetra::tree::build $net [dict get $parasitics $net] $loads $edge]
        } else {
            set tree [::jetra::stage::bare $net $driver $sinks $loads $edge]
        }
        set nodes [llength [dict get $tree order]]
        set moments [::jetra::moments::compute $tree]
        set step [::jetra::stage::step $tree $moments]

        # Input port: an ideal ramp of its SDC transition
        if {[dict get $record kind] eq "port"} {
            if {![dict exists $design transitions $driver $edge]} {
                error "$net: the input port $driver has no $edge input transition"
            }
            dict set stages [list $driver $edge] [::jetra::stage::port $driver $edge \
                [dict get $design transitions $driver $edge] [dict get $library share] $tree $moments $step $model]
            continue
        }

        # Cell: every arc whose input is not constant
        foreach {arc pin} [arcs $design $library $driver] {
            set slew [slew_at $design $earlier $pin [in_edge $library $arc $edge $net] $net]
            dict set stages [list [lindex $arc 2] $edge] \
                [::jetra::stage::cell [dict get $library tables] $arc $edge $slew $tree $moments $step $model $rule]
        }
    }
    if {[dict size $stages] == 0} {
        error "$net: the driver $driver has no timed arc from an input that is not constant"
    }

    lassign [combine $stages] slews interconnect
    set cell [expr {[dict get $record kind] eq "cell" ? [dict get $record cell] : ""}]
    return [dict create driver $driver kind [dict get $record kind] cell $cell wire $wire nodes $nodes sinks $sinks \
        loads $loads stages $stages slews $slews interconnect $interconnect]
}

# Compute the nets of a design, every one or those given, in topological
# order. design is a dict of name, nets (each a dict of its pins), pins
# (each a dict of kind, cell or port, with net, direction, constant, port
# and for a cell pin instance and cell), transitions (port to edge to
# seconds) and loads (port to farads), as ::jetra::sta::design gives it.
# library is what ::jetra::design::library gives, spef what
# ::jetra::spef::read gives or empty, and previous the results of an
# earlier run, whose slews feed nets that this run does not compute. Gives
# a dict of nets (each net's results), order, left_out (each net not
# computed, with its reason) and unwired (the computed nets that the SPEF
# lacks). Any fault fails with the net's name, and nothing is given.
proc ::jetra::design::calculate {design library spef {only ""} {model two_segment} {rule tail} {previous ""}} {
    if {$model ni {pi two_segment}} {
        error "the driver model '$model' is neither pi nor two_segment"
    }
    set sorted [classify $design]
    set nets [dict get $sorted nets]
    set parasitics [parasitics $spef $design $nets]
    set order [order $design $nets]
    if {$only ne ""} {
        foreach net $only {
            if {![dict exists $design nets $net]} {
                error "$net is not a net of the design"
            }
        }
        set order [lmap net $order {expr {$net in $only ? $net : [continue]}}]
    }
    if {$previous eq ""} {
        set previous [dict create nets {}]
    }

    set results [dict create nets {} order $order left_out [dict get $sorted left_out] unwired {}]
    foreach net $order {
        dict set results nets $net [net $design $library $parasitics $nets $net $model $rule [list $results $previous]]
        if {![dict exists $parasitics $net]} {
            dict lappend results unwired $net
        }
    }
    return $results
}

################################################################
# Libraries

# Read the Liberty files and the side table beside each, and give the
# calculator's view of them: tables (the Liberty's and the side table's),
# inputs, senses, share, seconds and farads. The first file's units and
# slew share hold for all, and a file whose differ fails.
proc ::jetra::design::library {paths} {
    set result [dict create tables {} inputs {} senses {} paths {}]
    foreach path $paths {
        set liberty [::jetra::liberty::library $path]
        set side [side_path $path]
        if {![file readable $side]} {
            error "$path: has no side table of 10-90 slews beside it at $side"
        }
        set tables [dict merge [dict get $liberty tables] [::jetra::side::open $side $liberty]]
        if {[dict size [dict get $result paths]] == 0} {
            foreach key {share seconds farads} {
                dict set result $key [dict get $liberty $key]
            }
        } else {
            foreach key {share seconds farads} {
                if {[dict get $liberty $key] != [dict get $result $key]} {
                    error "$path: its $key [dict get $liberty $key] differs from [dict get $result $key] of the first Liberty"
                }
            }
        }
        dict for {key table} $tables {
            if {[dict exists $result tables $key]} {
                error "$path: the table $key is given by another Liberty too"
            }
            dict set result tables $key $table
        }
        foreach key {inputs senses} {
            dict set result $key [dict merge [dict get $result $key] [dict get $liberty $key]]
        }
        dict set result paths $path [dict get $liberty sha256]
    }
    return $result
}

# Give the side table's path beside a Liberty
proc ::jetra::design::side_path {path} {
    return [file rootname $path].slew_10_90.tcl
}
