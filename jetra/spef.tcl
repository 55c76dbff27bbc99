# SPEF reader

namespace eval ::jetra::spef {
    variable units {
        T_UNIT {NS 1e-9 PS 1e-12}
        C_UNIT {PF 1e-12 FF 1e-15}
        R_UNIT {OHM 1 KOHM 1e3}
        L_UNIT {HENRY 1 MH 1e-3 UH 1e-6}
    }
    variable total_share 1e-3
}

# Read a SPEF file. Gives a dict of design, divider, delimiter, units (the
# seconds, farads and ohms of one unit of each), ports (name to direction)
# and nets (name to net). A net is a dict of line, total, driver, sinks,
# pins (node to a dict of kind, direction and, where given, cell,
# coordinates and load in farads), capacitance (node to farads) and
# resistors (a list of node, node and ohms). Each coupling capacitor is
# grounded at its node on the net and multiplied by the coupling factor.
# Any fault of the file is an error that names the file and line, and
# nothing is given for the file.
proc ::jetra::spef::read {path {coupling 1.0}} {
    if {![file readable $path]} {
        error "$path: cannot be read"
    }
    if {![string is double -strict $coupling] || $coupling < 0} {
        error "the coupling factor '$coupling' is not a number of zero or more"
    }
    set channel [open $path]
    set lines [split [::read $channel] \n]
    close $channel

    set state [dict create path $path coupling $coupling section header design "" \
        names {} ports {} nets {} units {} divider / delimiter : net "" line 0]
    set last 0
    foreach text $lines {
        dict incr state line
        regsub {//.*$} $text "" text
        set text [string trim $text]
        if {$text eq ""} {
            continue
        }
        statement state $text
        set last [dict get $state line]
    }

    # Check the end of the file, at its last statement
    dict set state line $last
    if {[dict get $state net] ne ""} {
        fail $state "the file ends inside *D_NET [dict get $state net name] without *END"
    }
    foreach key {T_UNIT C_UNIT R_UNIT} {
        if {![dict exists $state units $key]} {
            fail $state "the header has no *$key"
        }
    }
    if {[dict size [dict get $state nets]] == 0} {
        fail $state "the file holds no *D_NET"
    }
    return [dict create design [dict get $state design] \
        divider [dict get $state divider] delimiter [dict get $state delimiter] \
        units [dict create seconds [dict get $state units T_UNIT] farads [dict get $state units C_UNIT] \
            ohms [dict get $state units R_UNIT]] \
        ports [dict get $state ports] nets [dict get $state nets]]
}

# Raise an error at the current line of the file
proc ::jetra::spef::fail {state message} {
    error "[dict get $state path]:[dict get $state line]: $message"
}

# Read one statement, keeping the section that it opens or continues
proc ::jetra::spef::statement {stateName text} {
    upvar 1 $stateName state
    set words [regexp -all -inline {\S+} $text]
    set keyword [lindex $words 0]

    # Sections and nets
    switch -- $keyword {
        *NAME_MAP - *PORTS - *POWER_NETS - *GROUND_NETS {
            header_done $state
            dict set state section $keyword
            return
        }
        *D_NET {
            return [open_net state $words]
        }
        *CONN - *CAP - *RES {
            if {[dict get $state net] eq ""} {
                fail $state "$keyword outside a *D_NET"
            }
            dict set state section $keyword
            return
        }
        *END {
            return [close_net state]
        }
        *R_NET - *INDUC - *D_PNET - *R_PNET {
            fail $state "$keyword is not read"
        }
    }

    # Lines of the open section
    switch -- [dict get $state section] {
        header { return [header state $words] }
        *NAME_MAP { return [name_map state $words] }
        *PORTS { return [port state $words] }
        *POWER_NETS - *GROUND_NETS { return }
        *CONN { return [connection state $words] }
        *CAP { return [capacitor state $words] }
        *RES { return [resistor state $words] }
    }
    fail $state "cannot parse '$text'"
}

# Read a header line
proc ::jetra::spef::header {stateName words} {
    upvar 1 $stateName state
    variable units
    set keyword [lindex $words 0]
    switch -- $keyword {
        *SPEF - *DATE - *VENDOR - *PROGRAM - *VERSION - *DESIGN_FLOW - *BUS_DELIMITER {
            return
        }
        *DESIGN {
            dict set state design [string trim [lrange $words 1 end] "\""]
            return
        }
        *DIVIDER - *DELIMITER {
            if {[llength $words] != 2 || [string length [lindex $words 1]] != 1} {
                fail $state "$keyword needs one character"
            }
            dict set state [string tolower [string range $keyword 1 end]] [lindex $words 1]
            return
        }
        *T_UNIT - *C_UNIT - *R_UNIT - *L_UNIT {
            set key [string range $keyword 1 end]
            lassign $words -> number unit
            set known [dict get $units $key]
            if {[llength $words] != 3 || ![string is double -strict $number] || $number <= 0} {
                fail $state "$keyword needs a positive number and a unit"
            }
            if {![dict exists $known [string toupper $unit]]} {
                fail $state "$keyword unit '$unit' is not one of [join [dict keys $known] {, }]"
            }
            dict set state units $key [expr {$number * [dict get $known [string toupper $unit]]}]
            return
        }
    }
    fail $state "cannot parse '[join $words]' in the header"
}

# Check that the header gave every unit before the first section
proc ::jetra::spef::header_done {state} {
    if {[dict get $state section] ne "header"} {
        return
    }
    foreach key {T_UNIT C_UNIT R_UNIT} {
        if {![dict exists $state units $key]} {
            fail $state "the header has no *$key"
        }
    }
}

# Read a *NAME_MAP line
proc ::jetra::spef::name_map {stateName words} {
    upvar 1 $stateName state
    if {[llength $words] != 2 || ![regexp {^\*\d+$} [lindex $words 0]]} {
        fail $state "cannot parse '[join $words]' in *NAME_MAP"
    }
    dict set state names [lindex $words 0] [lindex $words 1]
    return
}

# Give a name with its *NAME_MAP index replaced. An index may stand alone or
# before the delimiter of a pin or node.
proc ::jetra::spef::name {state text} {
    if {![regexp {^(\*\d+)(.*)$} $text -> index rest]} {
        return $text
    }
    if {![dict exists $state names $index]} {
        fail $state "$index is not in *NAME_MAP"
    }
    if {$rest ne "" && [string index $rest 0] ne [dict get $state delimiter]} {
        fail $state "cannot parse the name '$text'"
    }
    return [dict get $state names $index]$rest
}

# Read a *PORTS line
proc ::jetra::spef::port {stateName words} {
    upvar 1 $stateName state
    lassign $words port direction
    if {[llength $words] < 2 || $direction ni {I O B}} {
        fail $state "cannot parse '[join $words]' in *PORTS"
    }
    attributes $state [lrange $words 2 end]
    dict set state ports [name $state $port] $direction
    return
}

# Read the attributes of a port or connection: *C x y, *L load, *S slews
# and *D cell. Gives them as a dict.
proc ::jetra::spef::attributes {state words} {
    set result [dict create]
    while {[llength $words] > 0} {
        set words [lassign $words key]
        switch -- $key {
            *C { set count 2 }
            *L { set count 1 }
            *S { set count 2 }
            *D { set count 1 }
            default { fail $state "cannot parse the attribute '$key'" }
        }
        if {[llength $words] < $count} {
            fail $state "$key needs $count values"
        }
        set values [lrange $words 0 [expr {$count - 1}]]
        set words [lrange $words $count end]
        if {$key ne "*D"} {
            foreach value $values {
                if {![string is double -strict $value]} {
                    fail $state "$key holds '$value', which is not a number"
                }
            }
        }
        dict set result [string range $key 1 end] $values
    }
    return $result
}

# Open a *D_NET
proc ::jetra::spef::open_net {stateName words} {
    upvar 1 $stateName state
    if {[dict get $state net] ne ""} {
        fail $state "*D_NET [dict get $state net name] has no *END"
    }
    header_done $state
    lassign $words -> net total
    if {[llength $words] != 3 || ![string is double -strict $total]} {
        fail $state "cannot parse '[join $words]'"
    }
    set name [name $state $net]
    if {[dict exists $state nets $name]} {
        fail $state "*D_NET $name is given twice"
    }
    set record [dict create name $name line [dict get $state line] \
        total [expr {$total * [dict get $state units C_UNIT]}] \
        pins {} capacitance {} raw 0.0]
    dict set state net $record
    dict set state resistors {}
    dict set state resistor_lines {}
    dict set state section *D_NET
    return
}

# Read a *CONN line
proc ::jetra::spef::connection {stateName words} {
    upvar 1 $stateName state
    lassign $words kind pin direction

    # Inner node coordinates
    if {$kind eq "*N"} {
        set node [name $state $pin]
        if {![on_net $state $node]} {
            fail $state "the node $node is not on [dict get $state net name]"
        }
        attributes $state [lrange $words 2 end]
        return
    }

    if {[llength $words] < 3 || $kind ni {*P *I} || $direction ni {I O B}} {
        fail $state "cannot parse '[join $words]' in *CONN"
    }
    set pin [name $state $pin]
    if {$kind eq "*I" && [string first [dict get $state delimiter] $pin] < 0} {
        fail $state "the instance pin '$pin' has no '[dict get $state delimiter]'"
    }
    set attributes [attributes $state [lrange $words 3 end]]
    set record [dict create kind [string range $kind 1 end] direction $direction]
    if {[dict exists $attributes D]} {
        dict set record cell [lindex [dict get $attributes D] 0]
    }
    if {[dict exists $attributes C]} {
        dict set record coordinates [dict get $attributes C]
    }
    if {[dict exists $attributes L]} {
        dict set record load [expr {[lindex [dict get $attributes L] 0] * [dict get $state units C_UNIT]}]
    }
    dict set state net pins $pin $record
    dict set state net capacitance $pin [expr {[dict exists $state net capacitance $pin]
        ? [dict get $state net capacitance $pin] : 0.0}]
    return
}

# Tell whether a node is on the open net: one of its pins, or an inner
# node written as the net's name, the delimiter and an index
proc ::jetra::spef::on_net {state node} {
    if {[dict exists $state net pins $node]} {
        return 1
    }
    set prefix [dict get $state net name][dict get $state delimiter]
    return [expr {[string first $prefix $node] == 0 && [string is digit -strict [string range $node [string length $prefix] end]]}]
}

# Read a *CAP line. A coupling capacitor is grounded at its node on this
# net and scaled by the coupling factor.
proc ::jetra::spef::capacitor {stateName words} {
    upvar 1 $stateName state
    set count [llength $words]
    if {$count ni {3 4} || ![string is digit -strict [lindex $words 0]]
            || ![string is double -strict [lindex $words end]]} {
        fail $state "cannot parse '[join $words]' in *CAP"
    }
    set value [expr {[lindex $words end] * [dict get $state units C_UNIT]}]
    if {$value < 0} {
        fail $state "negative capacitance [lindex $words end]"
    }
    set nodes [lmap node [lrange $words 1 end-1] {name $state $node}]
    dict set state net raw [expr {[dict get $state net raw] + $value}]
    if {$count == 3} {
        set node [lindex $nodes 0]
        if {![on_net $state $node]} {
            fail $state "the node $node is not on [dict get $state net name]"
        }
    } else {
        set own [lmap node $nodes {on_net $state $node}]
        if {$own eq {1 1}} {
            fail $state "both nodes of the coupling capacitor are on [dict get $state net name]"
        } elseif {$own eq {1 0}} {
            set node [lindex $nodes 0]
        } elseif {$own eq {0 1}} {
            set node [lindex $nodes 1]
        } else {
            fail $state "neither node of the coupling capacitor is on [dict get $state net name]"
        }
        set value [expr {$value * [dict get $state coupling]}]
    }
    set before [expr {[dict exists $state net capacitance $node] ? [dict get $state net capacitance $node] : 0.0}]
    dict set state net capacitance $node [expr {$before + $value}]
    return
}

# Read a *RES line
proc ::jetra::spef::resistor {stateName words} {
    upvar 1 $stateName state
    if {[llength $words] != 4 || ![string is digit -strict [lindex $words 0]]
            || ![string is double -strict [lindex $words 3]]} {
        fail $state "cannot parse '[join $words]' in *RES"
    }
    set ohms [expr {[lindex $words 3] * [dict get $state units R_UNIT]}]
    if {$ohms <= 0} {
        fail $state "the resistance [lindex $words 3] is not positive"
    }
    set nodes [lmap node [lrange $words 1 2] {name $state $node}]
    foreach node $nodes {
        if {![on_net $state $node]} {
            fail $state "the node $node is not on [dict get $state net name]"
        }
        if {![dict exists $state net capacitance $node]} {
            dict set state net capacitance $node 0.0
        }
    }
    if {[lindex $nodes 0] eq [lindex $nodes 1]} {
        fail $state "the resistor joins [lindex $nodes 0] to itself"
    }
    dict lappend state resistors [list {*}$nodes $ohms]
    dict lappend state resistor_lines [dict get $state line]
    return
}

# Close a *D_NET: check its total, its driver and its resistor tree
proc ::jetra::spef::close_net {stateName} {
    upvar 1 $stateName state
    variable total_share
    set net [dict get $state net]
    if {$net eq ""} {
        fail $state "*END outside a *D_NET"
    }
    set name [dict get $net name]

    # Check the total against the sum of the capacitors
    set total [dict get $net total]
    set sum [dict get $net raw]
    if {abs($sum - $total) > $total_share * abs($total)} {
        fail $state [format "*D_NET %s total %.6g F is not the sum of its capacitors, %.6g F" $name $total $sum]
    }

    # Find the one driver and the sinks
    set drivers {}
    set sinks {}
    dict for {pin record} [dict get $net pins] {
        set role [role [dict get $record kind] [dict get $record direction]]
        if {$role eq "driver"} {
            lappend drivers $pin
        } elseif {$role eq "sink"} {
            lappend sinks $pin
        } else {
            fail $state "$name: the pin $pin is bidirectional, which is not read"
        }
    }
    if {[llength $drivers] != 1} {
        fail $state "$name has [expr {[llength $drivers] ? "[llength $drivers] drivers, [join $drivers {, }]" : "no driver"}]"
    }
    set driver [lindex $drivers 0]

    # Check that the resistors form a tree from the driver that reaches every node
    set parent [dict create $driver ""]
    set reached [list $driver]
    set adjacent [dict create]
    foreach resistor [dict get $state resistors] line [dict get $state resistor_lines] {
        lassign $resistor from to
        dict lappend adjacent $from [list $to $line]
        dict lappend adjacent $to [list $from $line]
    }
    set used [dict create]
    for {set k 0} {$k < [llength $reached]} {incr k} {
        set node [lindex $reached $k]
        if {![dict exists $adjacent $node]} {
            continue
        }
        foreach pair [dict get $adjacent $node] {
            lassign $pair next line
            if {[dict exists $used $line]} {
                continue
            }
            dict set used $line 1
            if {[dict exists $parent $next]} {
                dict set state line $line
                fail $state "$name: the resistor to $next closes a loop"
            }
            dict set parent $next $node
            lappend reached $next
        }
    }
    foreach node [dict keys [dict get $net capacitance]] {
        if {![dict exists $parent $node]} {
            fail $state "$name: no resistor joins the node $node to the driver $driver"
        }
    }

    set record [dict create line [dict get $net line] total $total driver $driver sinks $sinks \
        pins [dict get $net pins] capacitance [dict get $net capacitance] resistors [dict get $state resistors]]
    dict set state nets $name $record
    dict set state net ""
    dict set state section header_after
    return
}

# Give a pin's role on its net: an input port and a cell output drive it
proc ::jetra::spef::role {kind direction} {
    switch -- $kind$direction {
        PI - IO { return driver }
        PO - II { return sink }
    }
    return other
}
