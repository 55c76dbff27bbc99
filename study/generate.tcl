# Seeded case generator

namespace eval ::study {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable settings {
        library lib/jetra_sky130_tt_025C_1v80.lib
        seeds study/seeds.txt
        cases tests/cases
        fit_seeds study/fit_seeds.txt
        fit_cases tests/cases/fit
        kit sky130A
        techlef libs.ref/sky130_fd_sc_hd/techlef/sky130_fd_sc_hd__nom.tlef
        shortest 1.0
        weights {0.25 1.0}
        redraws 10
        light 0.1
        heavy 0.5
        shielded 0.3
        shielded_workloads met1
        design_workload met1
        design_share 0.5
    }

    # Wire values in ohms per square, farads per square micron and farads
    # per micron of edge, and the width in microns. met1's are read from the
    # kit's technology LEF when the generator runs.
    variable workloads {
        thesis018 {sheet 0.04256 area 0.0375e-15 fringe 0.04e-15 width 0.5 counts {3 5 7 10 12 15 20 23}}
        met1 {layer met1 counts {3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20 21 22 23}}
    }
}

foreach part {function cells} {
    source [file join $::study::root char $part.tcl]
}
source [file join $::study::root jetra liberty.tcl]

# Give a setting
proc ::study::setting {name} {
    variable settings
    return [dict get $settings $name]
}

# Print a progress line
proc ::study::say {text} {
    puts "generate: $text"
    flush stdout
}

################################################################
# Inputs

# Read the seed list. A case of the sweep is a line of workload, sink count
# and seed. A case of a stratum adds its driving cell, its arc's pin, its
# load band (light, heavy or shielded) and its input (fast or slow). A
# shielded case may add its path's target as a multiple of the falling Rd,
# in place of the shielded setting.
proc ::study::seeds {path} {
    variable workloads
    if {![file readable $path]} {
        error "$path: cannot be read"
    }
    set channel [open $path]
    set lines [split [read $channel] \n]
    close $channel
    set cases {}
    set number 0
    set names [dict create]
    foreach line $lines {
        incr number
        set line [string trim [regsub {#.*$} $line ""]]
        if {$line eq ""} {
            continue
        }
        if {[llength $line] ni {3 7 8}} {
            error "$path:$number: '$line' is neither a workload, a sink count and a seed, nor those with a cell, a pin, a load band, an input and for the shielded band a multiple of Rd"
        }
        lassign $line workload sinks seed cell pin load input multiple
        if {![dict exists $workloads $workload]} {
            error "$path:$number: unknown workload '$workload'; the workloads are [join [dict keys $workloads] {, }]"
        }
        if {![string is integer -strict $sinks] || $sinks ni [dict get $workloads $workload counts]} {
            error "$path:$number: $workload takes the sink counts [join [dict get $workloads $workload counts] {, }], not '$sinks'"
        }
        if {![string is integer -strict $seed] || $seed <= 0} {
            error "$path:$number: the seed '$seed' is not a positive integer"
        }
        set spec [dict create workload $workload sinks $sinks seed $seed name [format "s%02d_%d" $sinks $seed]]
        if {[llength $line] >= 7} {
            if {![dict exists $::char::cells $cell] || $pin ni [dict get $::char::cells $cell inputs]} {
                error "$path:$number: '$cell $pin' is not a cell and input of char/cells.tcl"
            }
            if {$load ni {light heavy shielded} || $input ni {fast slow}} {
                error "$path:$number: the load band '$load' or input '$input' is not light, heavy or shielded and fast or slow"
            }
            if {$load eq "shielded" && $workload ni [setting shielded_workloads]} {
                error "$path:$number: the shielded band takes the workloads [join [setting shielded_workloads] {, }], not $workload"
            }
            dict set spec name [format "s%02d_%d_%s_%s" $sinks $seed $load $input]

            # Take the multiple in plain digits without spare zeros, since the
            # case name carries it and each multiple must have one spelling
            if {[llength $line] == 8} {
                if {$load ne "shielded"} {
                    error "$path:$number: the $load band takes no multiple of Rd, only the shielded band does"
                }
                if {![regexp {^(0|[1-9][0-9]*)(\.[0-9]*[1-9])?$} $multiple] || $multiple <= 0} {
                    error "$path:$number: the multiple of Rd '$multiple' is not a positive number in plain digits without spare zeros, such as 15 or 2.5"
                }
                dict append spec name _x[string map {. p} $multiple]
                dict set spec multiple $multiple
            }
            dict set spec cell $cell
            dict set spec pin $pin
            dict set spec load $load
            dict set spec input $input
        }
        if {[dict exists $names $workload/[dict get $spec name]]} {
            error "$path:$number: $workload [dict get $spec name] is listed twice"
        }
        dict set names $workload/[dict get $spec name] 1
        lappend cases $spec
    }
    if {[llength $cases] == 0} {
        error "$path: lists no case"
    }
    return $cases
}

# Give the wire values of a workload. met1's come from the kit's
# technology LEF: RESISTANCE RPERSQ, CAPACITANCE CPERSQDIST (pF per square
# micron), EDGECAPACITANCE (pF per micron) and WIDTH.
proc ::study::wire {workload kit} {
    variable workloads
    if {![dict exists $workloads $workload]} {
        error "unknown workload '$workload'; the workloads are [join [dict keys $workloads] {, }]"
    }
    set values [dict get $workloads $workload]
    if {![dict exists $values layer]} {
        return $values
    }
    if {![info exists ::env(PDK_ROOT)]} {
        error "PDK_ROOT is not set"
    }
    set path [file join $::env(PDK_ROOT) $kit [setting techlef]]
    if {![file readable $path]} {
        error "the kit $kit has no technology LEF at $path"
    }
    set channel [open $path]
    set text [read $channel]
    close $channel
    set layer [dict get $values layer]
    if {![regexp "LAYER $layer\\s*\n(.*?)\nEND $layer" $text -> body]} {
        error "$path: has no layer $layer"
    }
    set found [dict create]
    foreach {key pattern} {
        sheet {RESISTANCE\s+RPERSQ\s+([0-9.eE+-]+)\s*;}
        area {CAPACITANCE\s+CPERSQDIST\s+([0-9.eE+-]+)\s*;}
        fringe {EDGECAPACITANCE\s+([0-9.eE+-]+)\s*;}
        width {\n\s*WIDTH\s+([0-9.eE+-]+)\s*;}
    } {
        if {![regexp $pattern "\n$body" -> value] || ![string is double -strict $value] || $value <= 0} {
            error "$path: layer $layer gives no positive $key value"
        }
        dict set found $key $value
    }
    return [dict merge $values [dict create sheet [dict get $found sheet] \
        area [expr {[dict get $found area] * 1e-12}] fringe [expr {[dict get $found fringe] * 1e-12}] \
        width [dict get $found width]]]
}

# Give a wire segment's resistance and capacitance: R = r0 l / w and
# C = Ca w l + 2 Cf l
proc ::study::segment {wire length} {
    set width [dict get $wire width]
    return [list [expr {[dict get $wire sheet] * $length / $width}] \
        [expr {[dict get $wire area] * $width * $length + 2.0 * [dict get $wire fringe] * $length}]]
}

# Give the library's cells for the generator: each input pin's larger
# capacitance, each arc's slew range and max_capacitance
proc ::study::library {path} {
    set liberty [::jetra::liberty::library $path]
    set cells [dict create]
    dict for {cell description} $::char::cells {
        set output [lindex [dict keys [dict get $description outputs]] 0]
        set function [dict get $description outputs $output]
        if {![dict exists $liberty max_capacitance [list $cell $output]]} {
            error "$path: $cell has no max_capacitance on $output"
        }
        set arcs [dict create]
        foreach arc [::char::function::arcs $function [dict get $description inputs]] {
            set pin [dict get $arc pin]
            set key [list $cell $output $pin rise delay]
            if {![dict exists $liberty tables $key]} {
                error "$path: $cell has no cell_rise from $pin"
            }
            set index [dict get $liberty tables $key index_1]
            dict set arcs $pin [dict create side [lindex [dict get $arc states] 0] \
                slews [list [lindex $index 0] [lindex $index end]]]
        }
        foreach input [dict get $description inputs] {
            if {![dict exists $liberty inputs $cell $input rise] || ![dict exists $liberty inputs $cell $input fall]} {
                error "$path: $cell $input has no rise and fall capacitance"
            }
        }
        dict set cells $cell [dict create output $output inputs [dict get $description inputs] \
            pins [dict get $liberty inputs $cell] arcs $arcs \
            max_capacitance [dict get $liberty max_capacitance [list $cell $output]] \
            resistance [resistance $liberty $cell $output [dict keys $arcs]]]
    }
    return [dict create liberty $liberty cells $cells]
}

# Give a driver's resistance: the largest slope of its transition tables
# against load, between each table's first and last load at its first slew
proc ::study::resistance {liberty cell output pins} {
    set slope 0.0
    foreach pin $pins {
        foreach edge {rise fall} {
            set table [dict get $liberty tables [list $cell $output $pin $edge transition]]
            set loads [dict get $table index_2]
            set row [lindex [dict get $table values] 0]
            set slope [expr {max($slope, ([lindex $row end] - [lindex $row 0]) / ([lindex $loads end] - [lindex $loads 0]))}]
        }
    }
    return $slope
}

################################################################
# Drawing

# Give a uniform draw in [0, 1)
proc ::study::draw {} {
    return [expr {rand()}]
}

# Give one element of a list, drawn uniformly
proc ::study::pick {items} {
    return [lindex $items [expr {int([draw] * [llength $items])}]]
}

# Give every input pin of the library's cells as a pair of cell and pin
proc ::study::input_pins {cells} {
    set pins {}
    foreach cell [dict keys $cells] {
        foreach pin [dict keys [dict get $cells $cell pins]] {
            lappend pins [list $cell $pin]
        }
    }
    return $pins
}

# Draw the receivers of a case. Gives the list and their least load, the
# larger of each pin's rise and fall capacitance on the shortest wire.
proc ::study::receivers {cells sinks wire} {
    set pins [input_pins $cells]
    set receivers {}
    set least 0.0
    for {set k 1} {$k <= $sinks} {incr k} {
        lassign [pick $pins] cell pin
        set load [dict get $cells $cell pins $pin]
        lappend receivers [dict create instance sink$k cell $cell pin $pin \
            rise [dict get $load rise] fall [dict get $load fall]]
        set least [expr {$least + max([dict get $load rise], [dict get $load fall])}]
    }
    lassign [segment $wire [setting shortest]] -> shortest
    return [list $receivers [expr {$least + 2 * $sinks * $shortest}]]
}

# Give the band of a case's total load as shares of max_capacitance, and
# of its input slew as shares of the table's range in log scale
proc ::study::bands {spec} {
    set load {0.0 1.0}
    set input {0.0 1.0}
    if {[dict exists $spec load]} {
        set load [dict get {light {0.0 0.1} heavy {0.5 1.0} shielded {0.0 1.0}} [dict get $spec load]]
        set input [dict get {fast {0.0 0.333333} slow {0.666667 1.0}} [dict get $spec input]]
    }
    return [list $load $input]
}

# Draw one case. The receivers come first. A case of the sweep then draws
# its driver and arc, again while the receivers on the shortest wire exceed
# its max_capacitance. A case of a stratum names its driver and arc, and
# draws its receivers again while they exceed the top of its load band.
# The input slew follows, logarithmically inside the arc's table or the
# stratum's third of it, then the tree and the segments' weights, and then
# the total load, logarithmically between the least load and
# max_capacitance or inside the stratum's band. A shielded case draws its
# path and load as ::study::shield tells, for its multiple of Rd or the
# shielded setting. share, where given, replaces the load's draw.
proc ::study::case {spec library wire {share ""}} {
    set cells [dict get $library cells]
    set sinks [dict get $spec sinks]
    set title "[dict get $spec workload]/[dict get $spec name]"
    expr {srand([dict get $spec seed])}
    lassign [bands $spec] load_band input_band
    lassign [receivers $cells $sinks $wire] receivers least

    # Driver and arc
    set refused {}
    set driver ""
    for {set attempt 0} {$attempt < [setting redraws]} {incr attempt} {
        if {[dict exists $spec cell]} {
            set cell [dict get $spec cell]
            set pin [dict get $spec pin]
            set top [expr {[lindex $load_band 1] * [dict get $cells $cell max_capacitance]}]
            if {$least <= $top} {
                set driver $cell
                break
            }
            lappend refused receivers
            lassign [receivers $cells $sinks $wire] receivers least
            continue
        }
        set cell [pick [dict keys $cells]]
        set pin [pick [dict keys [dict get $cells $cell arcs]]]
        if {$least <= [dict get $cells $cell max_capacitance]} {
            set driver $cell
            break
        }
        lappend refused $cell
    }
    if {$driver eq ""} {
        error "$title: no draw of [setting redraws] fits, [format %.4g [expr {$least * 1e15}]] fF on the shortest wire, refused [join $refused {, }]"
    }

    # Input slew
    set arc [dict get $cells $driver arcs $pin]
    lassign [dict get $arc slews] low high
    lassign $input_band from to
    set slew [expr {$low * exp(($from + [draw] * ($to - $from)) * log($high / $low))}]

    lassign [tree $sinks] parents weights

    # Total load and segment lengths
    set maximum [dict get $cells $driver max_capacitance]
    set shielded {}
    if {[dict exists $spec load] && [dict get $spec load] eq "shielded"} {
        set ohms [::jetra::liberty::resistance [dict get $library liberty tables] \
            $driver [dict get $cells $driver output] $pin fall $slew]
        set multiple [setting shielded]
        if {[dict exists $spec multiple]} {
            set multiple [dict get $spec multiple]
        }
        lassign [shield $parents $weights $least $maximum $ohms $multiple $wire $share] lengths total shielded
    } else {
        set bottom [expr {max($least, [lindex $load_band 0] * $maximum)}]
        set top [expr {[lindex $load_band 1] * $maximum}]
        if {$share eq ""} {
            set share [draw]
        }
        set total [expr {$bottom * exp($share * log($top / $bottom))}]
        set lengths [lengths $weights $least $total $wire]
    }

    return [dict create spec $spec driver $driver pin $pin output [dict get $cells $driver output] \
        side [dict get $arc side] slew $slew receivers $receivers parents $parents lengths $lengths \
        refused $refused least $least total $total maximum $maximum shielded $shielded]
}

# Draw a tree of sinks and its segments' weights. Each sink hangs from a
# new inner node on a segment of its own, and each inner node hangs from
# the driver or an earlier inner node. Gives the pairs of parent and sink k,
# the driver being 0, and a weight for each segment, above inner node k at
# 2k - 2 and above sink k at 2k - 1.
proc ::study::tree {sinks} {
    set parents {}
    set inner [list 0]
    for {set k 1} {$k <= $sinks} {incr k} {
        lappend parents [list [pick $inner] $k]
        lappend inner $k
    }
    set weights {}
    lassign [setting weights] least_weight most_weight
    for {set s 0} {$s < 2 * $sinks} {incr s} {
        lappend weights [expr {$least_weight + [draw] * ($most_weight - $least_weight)}]
    }
    return [list $parents $weights]
}

# Give the segments' lengths that bring a tree from its least load to the
# total load: each segment's shortest length, and the wire for the rest
# shared by the weights
proc ::study::lengths {weights least total wire} {
    lassign [segment $wire 1.0] -> per_micron
    set spare [expr {($total - $least) / $per_micron}]
    set sum [tcl::mathop::+ {*}$weights]
    return [lmap weight $weights {expr {[setting shortest] + $spare * $weight / $sum}}]
}

# Give the segments of the path from the driver pin to sink k, by their
# index in the case's lengths: sink k's own segment, and the segment above
# each inner node from k up to the driver
proc ::study::path_segments {parents k} {
    set segments [list [expr {2 * $k - 1}]]
    while {$k != 0} {
        lappend segments [expr {2 * $k - 2}]
        set k [lindex $parents [expr {$k - 1}] 0]
    }
    return [lsort -integer $segments]
}

# Give a shielded net's segment lengths, its total load and a dict of its
# sink, the driver's falling Rd (ohms), the target path resistance of
# multiple times Rd and whether max_capacitance limited the path. The sink
# is drawn first, and its path's segments share the length that brings the
# path to the target by their weights, each on top of the shortest length.
# The total load is then drawn logarithmically between the least load with
# that path and max_capacitance, and the other segments share the rest by
# their weights.
# Where max_capacitance cannot hold the path, the path takes all of the
# load that the receivers leave, the other segments stay at the shortest
# length and nothing more is drawn.
proc ::study::shield {parents weights least maximum ohms multiple wire share} {
    set sinks [llength $parents]
    set k [expr {1 + int([draw] * $sinks)}]
    set path [path_segments $parents $k]
    set target [expr {$multiple * $ohms}]
    lassign [segment $wire 1.0] resistance_per_micron per_micron
    set shortest [setting shortest]

    # Path wire for the target, or the most that max_capacitance leaves
    set needed [expr {max(0.0, $target / $resistance_per_micron - [llength $path] * $shortest)}]
    set limited [expr {$least + $needed * $per_micron > $maximum}]
    if {$limited} {
        set needed [expr {($maximum - $least) / $per_micron}]
        set total $maximum
    } else {
        set bottom [expr {$least + $needed * $per_micron}]
        if {$share eq ""} {
            set share [draw]
        }
        set total [expr {$bottom * exp($share * log($maximum / $bottom))}]
    }
    set rest [expr {max(0.0, ($total - $least) / $per_micron - $needed)}]

    # Lengths by the weights inside and outside the path
    set inside 0.0
    set outside 0.0
    set index 0
    foreach weight $weights {
        if {$index in $path} {
            set inside [expr {$inside + $weight}]
        } else {
            set outside [expr {$outside + $weight}]
        }
        incr index
    }
    set lengths {}
    set index 0
    foreach weight $weights {
        if {$index in $path} {
            lappend lengths [expr {$shortest + $needed * $weight / $inside}]
        } elseif {$rest > 0.0} {
            lappend lengths [expr {$shortest + $rest * $weight / $outside}]
        } else {
            lappend lengths $shortest
        }
        incr index
    }
    return [list $lengths $total [dict create sink sink$k resistance $ohms target $target limited $limited]]
}

################################################################
# Writing

# Give a number with six significant digits
proc ::study::number {value} {
    return [format %.6g $value]
}

# Give the nodes, capacitances and resistors of a drawn case, rounded as
# every file writes them. Node 0 is the driver pin, node k the inner node of
# sink k, and sink k's pin is its own node.
proc ::study::network {case wire} {
    set sinks [lmap receiver [dict get $case receivers] {
        string cat [dict get $receiver instance]:[dict get $receiver pin]
    }]
    return [sections driver:[dict get $case output] net $sinks [dict get $case parents] [dict get $case lengths] $wire]
}

# Give the π sections of a tree, rounded as every file writes them: a
# capacitance for each node and a resistor for each segment. The root is
# the driver's node, inner node k is named after the net as NET:k, and the
# sinks' nodes are given in the order of their pairs in parents.
proc ::study::sections {root net sinks parents lengths wire} {
    set names [dict create 0 $root]
    set capacitance [dict create $root 0.0]
    set resistors {}
    set index 0
    foreach pair $parents sink $sinks {
        lassign $pair parent k
        dict set names $k $net:$k
        foreach {from to} [list [dict get $names $parent] $net:$k $net:$k $sink] {
            lassign [segment $wire [lindex $lengths $index]] ohms farads
            incr index
            lappend resistors [list $from $to [number $ohms]]
            foreach node [list $from $to] {
                set before [expr {[dict exists $capacitance $node] ? [dict get $capacitance $node] : 0.0}]
                dict set capacitance $node [expr {$before + $farads / 2.0}]
            }
        }
    }
    dict for {node farads} $capacitance {
        dict set capacitance $node [number $farads]
    }
    return [dict create capacitance $capacitance resistors $resistors]
}

# Give the largest resistance on a path from the driver pin to a sink
proc ::study::path_resistance {network root} {
    set path [dict create $root 0.0]
    set worst 0.0
    foreach resistor [dict get $network resistors] {
        lassign $resistor from to ohms
        dict set path $to [expr {[dict get $path $from] + $ohms}]
        set worst [expr {max($worst, [dict get $path $to])}]
    }
    return $worst
}

# Give the texts of a case's files
proc ::study::texts {case library wire} {
    set spec [dict get $case spec]
    set name [dict get $spec name]
    set title "[dict get $spec workload]/$name"
    set cells [dict get $library cells]
    set driver [dict get $case driver]
    set output [dict get $case output]
    set network [network $case $wire]
    set wire_capacitance [tcl::mathop::+ 0.0 {*}[dict values [dict get $network capacitance]]]
    set seconds [dict get $library liberty seconds]
    set farads [dict get $library liberty farads]

    # Netlist: the port feeds the driver, whose side inputs hold the arc's
    # first sensitising state, and the receivers' other inputs are tied low
    set connections [list ".[dict get $case pin](in)" ".$output\(net)"]
    foreach input [dict get $cells $driver inputs] {
        if {[dict exists $case side $input]} {
            lappend connections ".$input\(1'b[dict get $case side $input])"
        }
    }
    set verilog [list "// Case $title, written by study/generate.tcl. Do not edit." \
        "module case_$name (in);" "    input in;" "    wire net;" \
        "    $driver driver ([join $connections {, }]);"]
    foreach receiver [dict get $case receivers] {
        set cell [dict get $receiver cell]
        set ports [list ".[dict get $receiver pin]\(net)"]
        foreach input [dict get $cells $cell inputs] {
            if {$input ne [dict get $receiver pin]} {
                lappend ports ".$input\(1'b0)"
            }
        }
        lappend ports ".[dict get $cells $cell output]\()"
        lappend verilog "    $cell [dict get $receiver instance] ([join $ports {, }]);"
    }
    lappend verilog "endmodule" ""

    # SPEF in OpenROAD's layout
    set map [dict create net *1 driver *2]
    set index 3
    foreach receiver [dict get $case receivers] {
        dict set map [dict get $receiver instance] *$index
        incr index
    }
    set spef [list {*}[spef_header case_$name] "" "*NAME_MAP"]
    dict for {object index} $map {
        lappend spef "$index $object"
    }
    lappend spef "" "*PORTS" "in I" "" "*D_NET *1 [number [expr {$wire_capacitance / 1e-12}]]" "*CONN" \
        "*I *2:$output O *D $driver"
    foreach receiver [dict get $case receivers] {
        lappend spef "*I [dict get $map [dict get $receiver instance]]:[dict get $receiver pin] I *D [dict get $receiver cell]"
    }
    lappend spef "*CAP"
    set count 0
    dict for {node value} [dict get $network capacitance] {
        lappend spef "[incr count] [mapped $map $node] [number [expr {$value / 1e-12}]]"
    }
    lappend spef "*RES"
    set count 0
    foreach resistor [dict get $network resistors] {
        lassign $resistor from to ohms
        lappend spef "[incr count] [mapped $map $from] [mapped $map $to] $ohms"
    }
    lappend spef "*END" ""

    # Input transition in the library's time unit
    set sdc [list "# Case $title, written by study/generate.tcl. Do not edit." \
        "set_input_transition [number [expr {[dict get $case slew] / $seconds}]] \[get_ports in\]" ""]

    # SPICE fragment from the generator's own data
    set spice [list "* Case $title: the tree of net, written by study/generate.tcl. Do not edit." \
        "* The driver pin is node driver_$output, and sink k's pin is node sinkk_PIN."]
    set count 0
    dict for {node value} [dict get $network capacitance] {
        lappend spice "c[incr count] [string map {: _} $node] 0 $value"
    }
    set count 0
    foreach resistor [dict get $network resistors] {
        lassign $resistor from to ohms
        lappend spice "r[incr count] [string map {: _} $from] [string map {: _} $to] $ohms"
    }
    lappend spice ""

    # Case description in farads, ohms and seconds
    set receivers [lmap receiver [dict get $case receivers] {
        list instance [dict get $receiver instance] cell [dict get $receiver cell] pin [dict get $receiver pin] \
            rise [number [dict get $receiver rise]] fall [number [dict get $receiver fall]]
    }]
    set path [path_resistance $network driver:$output]
    set description [list "# Case $title, written by study/generate.tcl. Do not edit." \
        "name $name" "workload [dict get $spec workload]" "seed [dict get $spec seed]" \
        "sinks [dict get $spec sinks]" \
        "driver {cell $driver pin [dict get $case pin] output $output side {[dict get $case side]}}" \
        "refused {[dict get $case refused]}" \
        "input_slew [number [dict get $case slew]]" \
        "receivers {" {*}[lmap receiver $receivers {format "    {%s}" $receiver}] "}" \
        "wire_capacitance [number $wire_capacitance]" \
        "total_load [number [dict get $case total]]" \
        "least_load [number [dict get $case least]]" \
        "max_capacitance [number [dict get $case maximum]]" \
        "path_resistance [number $path]" \
        "driver_resistance [number [dict get $cells $driver resistance]]"]

    # Shielded band: the sink of the drawn path, the driver's falling Rd at
    # the input slew, the multiple where the seed line gives one, the path's
    # target of that multiple or 0.3 times Rd, and whether max_capacitance
    # held the path below it
    set shielded [dict get $case shielded]
    if {[dict size $shielded] > 0} {
        lappend description "band shielded" "shielded_sink [dict get $shielded sink]" \
            "falling_resistance [number [dict get $shielded resistance]]"
        if {[dict exists $spec multiple]} {
            lappend description "target_multiple [dict get $spec multiple]"
        }
        lappend description "target_path_resistance [number [dict get $shielded target]]" \
            "limited_by_max_capacitance [dict get $shielded limited]"
    }
    lappend description ""

    return [dict create net.v [join $verilog \n] net.spef [join $spef \n] net.sdc [join $sdc \n] \
        net.sp [join $spice \n] case.tcl [join $description \n]]
}

# Give the header lines of a SPEF file in OpenROAD's layout
proc ::study::spef_header {design} {
    return [list "*SPEF \"ieee 1481-1999\"" "*DESIGN \"$design\"" "*DATE \"written by study/generate.tcl\"" \
        "*VENDOR \"Jetra\"" "*PROGRAM \"study/generate.tcl\"" "*VERSION \"1\"" \
        "*DESIGN_FLOW \"NAME_SCOPE LOCAL\" \"PIN_CAP NONE\"" "*DIVIDER /" "*DELIMITER :" "*BUS_DELIMITER \[\]" \
        "*T_UNIT 1 NS" "*C_UNIT 1 PF" "*R_UNIT 1 OHM" "*L_UNIT 1 HENRY"]
}

# Give a node's name through the SPEF name map
proc ::study::mapped {map node} {
    lassign [split $node :] object pin
    return [dict get $map $object]:$pin
}

# Write a case's files into its folder, replacing any earlier ones
proc ::study::write_case {folder texts} {
    file delete -force $folder
    file mkdir $folder
    dict for {name text} $texts {
        set channel [open [file join $folder $name] w]
        puts -nonewline $channel $text
        close $channel
    }
}

# Give the summary rows of generated cases, grouped by the keys given:
# the count, and the ranges of total load over max_capacitance and of path
# resistance over the driver's resistance
proc ::study::summary {records keys} {
    set groups [dict create]
    foreach record $records {
        dict lappend groups [lmap key $keys {dict get $record $key}] $record
    }
    set rows {}
    foreach group [lsort -dictionary [dict keys $groups]] {
        set members [dict get $groups $group]
        set loads [lmap record $members {expr {[dict get $record total_load] / [dict get $record max_capacitance]}}]
        set paths [lmap record $members {expr {[dict get $record path_resistance] / [dict get $record driver_resistance]}}]
        lappend rows [list {*}$group [llength $members] \
            [tcl::mathfunc::min {*}$loads] [tcl::mathfunc::max {*}$loads] \
            [tcl::mathfunc::min {*}$paths] [tcl::mathfunc::max {*}$paths]]
    }
    return $rows
}

# Give each driver's count of cases, of shielded cases and of those that
# max_capacitance limited, and the ranges of path resistance over falling
# Rd in every case and in the shielded ones
proc ::study::shielding {records} {
    set groups [dict create]
    foreach record $records {
        dict lappend groups [dict get $record driver] $record
    }
    set rows {}
    foreach driver [lsort [dict keys $groups]] {
        set all {}
        set shielded {}
        set limited 0
        foreach record [dict get $groups $driver] {
            set ratio [expr {[dict get $record path_resistance] / [dict get $record falling_resistance]}]
            lappend all $ratio
            if {[dict get $record shielded]} {
                lappend shielded $ratio
                incr limited [dict get $record limited]
            }
        }
        set row [list $driver [llength $all] [llength $shielded] $limited \
            [tcl::mathfunc::min {*}$all] [tcl::mathfunc::max {*}$all]]
        if {[llength $shielded] > 0} {
            lappend row [tcl::mathfunc::min {*}$shielded] [tcl::mathfunc::max {*}$shielded]
        } else {
            lappend row "" ""
        }
        lappend rows $row
    }
    return $rows
}

# Generate every case of the seed list into out
proc ::study::generate {seeds out kit} {
    variable root
    set library [library [file join $root [setting library]]]
    set specs [seeds $seeds]
    set wires [dict create]
    set records {}
    foreach spec $specs {
        set workload [dict get $spec workload]
        if {![dict exists $wires $workload]} {
            dict set wires $workload [wire $workload $kit]
        }
        set case [case $spec $library [dict get $wires $workload]]
        set texts [texts $case $library [dict get $wires $workload]]
        write_case [file join $out $workload [dict get $spec name]] $texts
        set shielded [dict get $case shielded]
        set record [dict create workload $workload sinks [dict get $spec sinks] driver [dict get $case driver] \
            shielded [expr {[dict size $shielded] > 0}] \
            limited [expr {[dict size $shielded] > 0 && [dict get $shielded limited]}] \
            falling_resistance [::jetra::liberty::resistance [dict get $library liberty tables] \
                [dict get $case driver] [dict get $case output] [dict get $case pin] fall [dict get $case slew]]]
        foreach line [split [dict get $texts case.tcl] \n] {
            if {[regexp {^(total_load|max_capacitance|path_resistance|driver_resistance) (\S+)$} $line -> key value]} {
                dict set record $key $value
            }
        }
        lappend records $record
        set line [format "%s/%s: %s from %s at %.3g ns, %.3g fF of %.3g fF" $workload [dict get $spec name] \
            [dict get $case driver] [dict get $case pin] [expr {[dict get $case slew] * 1e9}] \
            [expr {[dict get $case total] * 1e15}] [expr {[dict get $case maximum] * 1e15}]]
        if {[dict get $record shielded]} {
            append line [format ", largest path %.4g ohm for a target of %.4g ohm, %.3f of falling Rd" \
                [dict get $record path_resistance] [dict get $shielded target] \
                [expr {[dict get $record path_resistance] / [dict get $shielded resistance]}]]
            if {[dict get $shielded limited]} {
                append line ", limited by max_capacitance"
            }
        }
        say $line
    }

    # Print the set by workload and sink count, and by driver
    say "[llength $records] cases written into $out"
    say [format "%-10s %5s %5s  %-17s %-17s" workload sinks cases "load/max_cap" "path R/driver R"]
    foreach row [lsort -index 0 [lsort -integer -index 1 [summary $records {workload sinks}]]] {
        lassign $row workload sinks count low high least most
        say [format "%-10s %5d %5d  %.3f to %.3f    %.3f to %.3f" $workload $sinks $count $low $high $least $most]
    }
    say [format "%-24s %5s  %-17s %-17s" driver cases "load/max_cap" "path R/driver R"]
    foreach row [summary $records driver] {
        lassign $row driver count low high least most
        say [format "%-24s %5d  %.3f to %.3f    %.3f to %.3f" $driver $count $low $high $least $most]
    }

    # Print each driver's path resistance over its falling Rd at each case's
    # input slew, in every case and in the shielded ones, with the count of
    # shielded cases that max_capacitance limited
    say [format "%-24s %5s %8s %7s  %-17s %-17s" driver cases shielded limited "path R/falling Rd" "shielded"]
    foreach row [shielding $records] {
        lassign $row driver count shielded limited least most shielded_least shielded_most
        set range -
        if {$shielded > 0} {
            set range [format "%.3f to %.3f" $shielded_least $shielded_most]
        }
        say [format "%-24s %5d %8d %7d  %.3f to %.3f    %s" $driver $count $shielded $limited $least $most $range]
    }
    return $records
}

################################################################
# Designs

# Blank each match of a pattern in a text, keeping its line breaks so that
# line numbers stay true
proc ::study::blank {text pattern} {
    set result ""
    set start 0
    foreach match [regexp -all -inline -indices -- $pattern $text] {
        lassign $match from to
        append result [string range $text $start [expr {$from - 1}]]
        append result [regsub -all {[^\n]} [string range $text $from $to] " "]
        set start [expr {$to + 1}]
    }
    append result [string range $text $start end]
    return $result
}

# Read a structural Verilog netlist in Yosys's form: one module with
# input, output and wire declarations, scalar or [MSB:LSB], and instances
# of library cells connected by name. Gives a dict of ports (bit to I or
# O), nets (each declared bit) and instances (name to a dict of cell, line
# and connections, pin to net bit). Any statement that is not read is an
# error that names the file and line.
proc ::study::netlist {path top cells} {
    if {![file readable $path]} {
        error "$path: cannot be read"
    }
    set channel [open $path]
    set text [read $channel]
    close $channel

    # Blank comments and attributes
    foreach pattern {{/\*.*?\*/} {\(\*.*?\*\)} {//[^\n]*}} {
        set text [blank $text $pattern]
    }

    # Split statements at semicolons, each with its first line
    set statements {}
    set line 1
    foreach chunk [split $text ";"] {
        regexp {^\s*} $chunk lead
        lappend statements [list [expr {$line + [regexp -all \n $lead]}] [string trim $chunk]]
        incr line [regexp -all \n $chunk]
    }

    set identifier {[A-Za-z_][A-Za-z0-9_$]*}
    set inside 0
    set found 0
    set widths [dict create]
    set ports [dict create]
    set instances [dict create]
    foreach pair $statements {
        lassign $pair line statement

        # Close a module
        while {[regexp {^endmodule\M(\s*)(.*)$} $statement -> gap statement]} {
            if {$inside} {
                set inside 0
                set found 1
            }
            incr line [regexp -all \n $gap]
        }
        if {$statement eq ""} {
            continue
        }
        set shown [regsub -all {\s+} $statement " "]

        # Open a module, and read only the top one
        if {[regexp "^module\\s+($identifier)\\M" $statement -> name]} {
            set inside [expr {$name eq $top}]
            continue
        }
        if {!$inside} {
            continue
        }

        # Declarations
        if {[regexp "^(input|output|inout|wire)\\s+(?:\\\[\\s*(\\d+)\\s*:\\s*(\\d+)\\s*\\\]\\s*)?($identifier)$" \
                $statement -> kind msb lsb name]} {
            if {$kind eq "inout"} {
                error "$path:$line: the port $name is bidirectional, which is not read"
            }
            set range [expr {$msb eq "" ? "" : [list $msb $lsb]}]
            if {[dict exists $widths $name] && [dict get $widths $name] ne $range} {
                error "$path:$line: $name is declared again with another range"
            }
            dict set widths $name $range
            if {$kind ne "wire"} {
                foreach bit [bits $name $range] {
                    dict set ports $bit [dict get {input I output O} $kind]
                }
            }
            continue
        }

        # Instances
        if {![regexp "^($identifier)\\s+($identifier)\\s*\\((.*)\\)$" $statement -> cell instance body]} {
            error "$path:$line: cannot read '$shown'"
        }
        if {![dict exists $cells $cell]} {
            error "$path:$line: the cell $cell of $instance is not in the library"
        }
        if {[dict exists $instances $instance]} {
            error "$path:$line: the instance $instance is given twice"
        }
        set pins [list {*}[dict get $cells $cell inputs] [dict get $cells $cell output]]
        set connections [dict create]
        set rest [string trim $body]
        while {$rest ne ""} {
            if {![regexp {^\.\s*([A-Za-z_][A-Za-z0-9_]*)\s*\(([^()]*)\)\s*(.*)$} $rest -> pin net rest]
                    || ($rest ne "" && ![regsub {^,\s*(?=\S)} $rest "" rest])} {
                error "$path:$line: cannot read the connections of $instance, '[string trim [regsub -all {\s+} $body " "]]'"
            }
            if {$pin ni $pins} {
                error "$path:$line: $instance has no pin $pin, since $cell has [join $pins {, }]"
            }
            if {[dict exists $connections $pin]} {
                error "$path:$line: $instance connects $pin twice"
            }
            set net [string trim $net]

            # Leave open pins and constants unconnected
            if {$net eq "" || [regexp {^\d+'[bBhHdD][0-9a-fA-FxXzZ]+$} $net]} {
                continue
            }
            if {![regexp "^($identifier)(?:\\\[(\\d+)\\\])?$" $net -> name bit]} {
                error "$path:$line: cannot read the net '$net' on $instance $pin"
            }
            if {![dict exists $widths $name]} {
                error "$path:$line: the net $name on $instance $pin is not declared"
            }
            set range [dict get $widths $name]
            if {($bit eq "") != ($range eq "") || ($bit ne "" && $net ni [bits $name $range])} {
                error "$path:$line: the net '$net' on $instance $pin does not fit its declaration"
            }
            dict set connections $pin $net
        }
        dict set instances $instance [dict create cell $cell line $line connections $connections]
    }
    if {$inside} {
        error "$path: the module $top has no endmodule"
    }
    if {!$found} {
        error "$path: has no module $top"
    }
    set nets {}
    dict for {name range} $widths {
        lappend nets {*}[bits $name $range]
    }
    return [dict create ports $ports nets $nets instances $instances]
}

# Give the bits of a declaration: the name alone, or NAME[k] for each k of
# its range from MSB to LSB
proc ::study::bits {name range} {
    if {$range eq ""} {
        return [list $name]
    }
    lassign $range msb lsb
    set step [expr {$msb >= $lsb ? -1 : 1}]
    set bits {}
    for {set k $msb} {$k != $lsb + $step} {incr k $step} {
        lappend bits $name\[$k\]
    }
    return $bits
}

# Give each net of a netlist that has a connection, with its driver and its
# sinks in sorted order. A pin is a dict of kind (port or instance), name,
# and for an instance its pin and cell. An input port or a cell's output
# drives its net, and an output port or a cell's input loads it. A net
# with sinks and no driver, or with two drivers, is an error that names it,
# and so is a driven net that loads nothing.
proc ::study::connections {netlist cells} {
    set drivers [dict create]
    set sinks [dict create]
    dict for {port direction} [dict get $netlist ports] {
        set pin [dict create kind port name $port]
        if {$direction eq "I"} {
            dict lappend drivers $port $pin
        } else {
            dict lappend sinks $port $pin
        }
    }
    dict for {instance data} [dict get $netlist instances] {
        set cell [dict get $data cell]
        dict for {pin net} [dict get $data connections] {
            set record [dict create kind instance name $instance pin $pin cell $cell]
            if {$pin eq [dict get $cells $cell output]} {
                dict lappend drivers $net $record
            } else {
                dict lappend sinks $net $record
            }
        }
    }
    set nets [dict create]
    foreach net [dict get $netlist nets] {
        set driving [expr {[dict exists $drivers $net] ? [dict get $drivers $net] : {}}]
        set loading [expr {[dict exists $sinks $net] ? [dict get $sinks $net] : {}}]
        if {[llength $driving] == 0 && [llength $loading] == 0} {
            continue
        }
        if {[llength $driving] == 0} {
            error "the net $net has no driver"
        }
        if {[llength $driving] > 1} {
            error "the net $net has [llength $driving] drivers, [join [lmap pin $driving {pin_name $pin}] { and }]"
        }
        if {[llength $loading] == 0} {
            error "the net $net, driven by [pin_name [lindex $driving 0]], has no sink"
        }
        set loading [lmap pair [lsort -dictionary -index 0 [lmap pin $loading {list [pin_name $pin] $pin}]] {
            lindex $pair 1
        }]
        dict set nets $net [dict create driver [lindex $driving 0] sinks $loading]
    }
    return $nets
}

# Give a pin's name as the SPEF writes it before the name map: a port's
# name, or INSTANCE:PIN
proc ::study::pin_name {pin} {
    if {[dict get $pin kind] eq "port"} {
        return [dict get $pin name]
    }
    return [dict get $pin name]:[dict get $pin pin]
}

# Draw the parasitics of every net of a design after one srand of the seed,
# net by net in sorted order. An output port's load is the larger
# capacitance of a drawn input pin of the library. An input port's slew is
# drawn logarithmically inside the slew range that every arc's tables
# share, and its limit is the least max_capacitance of the library's cells,
# since an ideal ramp has none. Each net draws its tree as a case does, and
# its total load logarithmically between its sinks on the shortest wire
# and the design share of its driver's limit. Gives each net with its
# driver, sinks, limit, least and total load, parents and lengths, the
# input ports' slews, and the output ports' drawn cell, pin and load.
proc ::study::draw_design {nets library wire seed} {
    set cells [dict get $library cells]
    set pins [input_pins $cells]
    set low 0.0
    set high Inf
    set limit Inf
    dict for {cell data} $cells {
        dict for {pin arc} [dict get $data arcs] {
            lassign [dict get $arc slews] first last
            set low [expr {max($low, $first)}]
            set high [expr {min($high, $last)}]
        }
        set limit [expr {min($limit, [dict get $data max_capacitance])}]
    }
    if {$low >= $high} {
        error "the arcs of the library share no slew range"
    }
    lassign [segment $wire [setting shortest]] -> shortest
    set share [setting design_share]

    expr {srand($seed)}
    set drawn [dict create]
    set slews [dict create]
    set loads [dict create]
    foreach name [lsort -dictionary [dict keys $nets]] {
        set net [dict get $nets $name]
        set driver [dict get $net driver]
        set sinks [dict get $net sinks]

        # Sink loads, drawn for output ports
        set sink_loads {}
        foreach sink $sinks {
            if {[dict get $sink kind] eq "port"} {
                lassign [pick $pins] cell pin
            } else {
                set cell [dict get $sink cell]
                set pin [dict get $sink pin]
            }
            set capacitance [dict get $cells $cell pins $pin]
            set load [expr {max([dict get $capacitance rise], [dict get $capacitance fall])}]
            if {[dict get $sink kind] eq "port"} {
                dict set loads [dict get $sink name] [list $cell $pin $load]
            }
            lappend sink_loads $load
        }

        # Draw an input port's slew
        if {[dict get $driver kind] eq "port"} {
            set maximum $limit
            dict set slews [dict get $driver name] [expr {$low * exp([draw] * log($high / $low))}]
        } else {
            set maximum [dict get $cells [dict get $driver cell] max_capacitance]
        }

        # Tree and total load
        lassign [tree [llength $sinks]] parents weights
        set least [expr {[tcl::mathop::+ 0.0 {*}$sink_loads] + 2 * [llength $sinks] * $shortest}]
        set top [expr {$share * $maximum}]
        if {$least > $top} {
            error [format "the net %s: its %d sinks on the shortest wire load %.4g fF, above %.4g fF, %s of the %.4g fF limit of %s" \
                $name [llength $sinks] [expr {$least * 1e15}] [expr {$top * 1e15}] $share [expr {$maximum * 1e15}] [pin_name $driver]]
        }
        set total [expr {$least * exp([draw] * log($top / $least))}]
        dict set drawn $name [dict create driver $driver sinks $sinks maximum $maximum least $least total $total \
            parents $parents lengths [lengths $weights $least $total $wire]]
    }
    return [dict create nets $drawn slews $slews loads $loads]
}

# Give the SPEF and SDC texts of a drawn design and its node count. Nets
# and instances go into the name map, nets first, and ports keep their
# names as OpenROAD writes them. The header comments name the netlist and
# the command.
proc ::study::design_texts {top netlist drawn library wire workload design command} {
    set nets [dict get $drawn nets]
    set instances [lsort -dictionary [dict keys [dict get $netlist instances]]]
    set ports [lsort -dictionary [dict keys [dict get $netlist ports]]]

    # Name map
    set map [dict create]
    set index 0
    foreach object [concat [lsort -dictionary [dict keys $nets]] $instances] {
        dict set map $object *[incr index]
    }
    set spef [list "// $top: $workload parasitics of $design, written by $command. Do not edit." \
        {*}[spef_header $top] "" "*NAME_MAP"]
    dict for {object index} $map {
        lappend spef "$index $object"
    }
    lappend spef "" "*PORTS"
    foreach port $ports {
        lappend spef "$port [dict get $netlist ports $port]"
    }

    # Nets
    set node_count 0
    foreach name [dict keys $nets] {
        set net [dict get $nets $name]
        set driver [dict get $net driver]
        set sinks [dict get $net sinks]
        set network [sections [spef_node $map $driver] [dict get $map $name] \
            [lmap sink $sinks {spef_node $map $sink}] [dict get $net parents] [dict get $net lengths] $wire]
        set capacitance [dict get $network capacitance]
        set sum [tcl::mathop::+ 0.0 {*}[dict values $capacitance]]
        lappend spef "" "*D_NET [dict get $map $name] [number [expr {$sum / 1e-12}]]" "*CONN"
        lappend spef [spef_connection $map $driver O]
        foreach sink $sinks {
            lappend spef [spef_connection $map $sink I]
        }
        lappend spef "*CAP"
        set count 0
        dict for {node value} $capacitance {
            lappend spef "[incr count] $node [number [expr {$value / 1e-12}]]"
        }
        incr node_count $count
        lappend spef "*RES"
        set count 0
        foreach resistor [dict get $network resistors] {
            lappend spef "[incr count] [join $resistor]"
        }
        lappend spef "*END"
    }
    lappend spef ""

    # Port slews and loads in the library's units
    set seconds [dict get $library liberty seconds]
    set farads [dict get $library liberty farads]
    set sdc [list "# $top: port slews and loads of $design, written by $command. Do not edit."]
    foreach port $ports {
        if {[dict exists $drawn slews $port]} {
            lappend sdc "set_input_transition [number [expr {[dict get $drawn slews $port] / $seconds}]] \[get_ports {$port}\]"
        } elseif {[dict exists $drawn loads $port]} {
            lappend sdc "set_load [number [expr {[lindex [dict get $drawn loads $port] 2] / $farads}]] \[get_ports {$port}\]"
        }
    }
    lappend sdc ""

    return [dict create spef [join $spef \n] sdc [join $sdc \n] nodes $node_count]
}

# Give a pin's node in the SPEF: a port's name, or the instance's index
# and the pin
proc ::study::spef_node {map pin} {
    if {[dict get $pin kind] eq "port"} {
        return [dict get $pin name]
    }
    return [dict get $map [dict get $pin name]]:[dict get $pin pin]
}

# Give a pin's *CONN line. An input port drives its net as a cell's
# output does, so a port's direction is the other of its pin's.
proc ::study::spef_connection {map pin direction} {
    if {[dict get $pin kind] eq "port"} {
        return "*P [dict get $pin name] [dict get {O I I O} $direction]"
    }
    return "*I [spef_node $map $pin] $direction *D [dict get $pin cell]"
}

# Give a path relative to the project's root where it lies inside it
proc ::study::relative {path} {
    variable root
    set path [file normalize $path]
    if {[string first $root/ $path] == 0} {
        return [string range $path [string length $root/] end]
    }
    return $path
}

# Draw the parasitics of a mapped design on the design workload and write
# TOP.spef and TOP.sdc into out. Gives a dict of the net count, the node
# count and each net's total load over its driver's limit.
proc ::study::design {path top seed out kit} {
    variable root
    if {![string is integer -strict $seed] || $seed <= 0} {
        error "the seed '$seed' is not a positive integer"
    }
    set library [library [file join $root [setting library]]]
    set cells [dict get $library cells]
    set workload [setting design_workload]
    set wire [wire $workload $kit]
    set netlist [netlist $path $top $cells]
    set nets [connections $netlist $cells]
    set drawn [draw_design $nets $library $wire $seed]

    # Name the command that writes the committed files, with -out at the
    # design's folder, so that a copy written elsewhere for a test compares
    # byte for byte
    set design [relative $path]
    set command "tclsh study/generate.tcl -design $design -top $top -seed $seed -out [file dirname $design]"
    if {$kit ne [setting kit]} {
        append command " -kit $kit"
    }
    set texts [design_texts $top $netlist $drawn $library $wire $workload $design $command]

    file mkdir $out
    foreach {extension key} {spef spef sdc sdc} {
        set channel [open [file join $out $top.$extension] w]
        puts -nonewline $channel [dict get $texts $key]
        close $channel
    }

    # Print each net and the summary
    set ratios [dict create]
    dict for {name net} [dict get $drawn nets] {
        set ratio [expr {[dict get $net total] / [dict get $net maximum]}]
        dict set ratios $name $ratio
        set sinks [llength [dict get $net sinks]]
        say [format "%s/%s: %s to %d %s, %.3g fF of %.3g fF, %.3f" $top $name [pin_name [dict get $net driver]] \
            $sinks [expr {$sinks == 1 ? "sink" : "sinks"}] [expr {[dict get $net total] * 1e15}] \
            [expr {[dict get $net maximum] * 1e15}] $ratio]
    }
    set values [dict values $ratios]
    say [format "%s: %d nets, %d nodes, total load over max_capacitance %.3f to %.3f, written into %s" $top \
        [dict size $ratios] [dict get $texts nodes] [tcl::mathfunc::min {*}$values] [tcl::mathfunc::max {*}$values] $out]
    return [dict create nets [dict size $ratios] nodes [dict get $texts nodes] ratios $ratios]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    set options [dict create -seeds [file join $::study::root [::study::setting seeds]] \
        -out "" -kit [::study::setting kit] -design "" -top "" -seed ""]
    set usage [join {
        "usage: tclsh study/generate.tcl ?-seeds FILE? ?-out DIR? ?-kit KIT?"
        "   or: tclsh study/generate.tcl -design NETLIST -top MODULE -seed N ?-out DIR? ?-kit KIT?"} \n]
    set status [catch {
        set arguments $argv
        while {[llength $arguments] > 0} {
            set arguments [lassign $arguments option value]
            if {![dict exists $options $option] || $value eq ""} {
                error $usage
            }
            dict set options $option $value
        }
        set out [dict get $options -out]

        # Draw a design's parasitics, or the cases of a seed list
        if {[dict get $options -design] ne ""} {
            if {[dict get $options -top] eq "" || [dict get $options -seed] eq "" || "-seeds" in $argv} {
                error $usage
            }
            if {$out eq ""} {
                set out [file dirname [dict get $options -design]]
            }
            ::study::design [dict get $options -design] [dict get $options -top] [dict get $options -seed] \
                $out [dict get $options -kit]
        } else {
            if {[dict get $options -top] ne "" || [dict get $options -seed] ne ""} {
                error $usage
            }
            if {$out eq ""} {
                set out [file join $::study::root [::study::setting cases]]
            }
            ::study::generate [dict get $options -seeds] $out [dict get $options -kit]
        }
    } message]
    if {$status} {
        puts stderr "generate: error: $message"
        exit 1
    }
}
