# SDF writer

namespace eval ::jetra::sdf {}

# Give a name with the characters that SDF escapes escaped, keeping the
# divider and a bus bit's brackets
proc ::jetra::sdf::escape {name} {
    return [regsub -all {([^A-Za-z0-9_/\[\]])} $name {\\\1}]
}

# Give one delay in the time unit as an SDF value triple
proc ::jetra::sdf::value {seconds unit digits what} {
    if {![::jetra::response::finite $seconds]} {
        error "$what: the delay '$seconds' is not a number"
    }
    set number [format %.${digits}f [expr {$seconds / $unit}]]
    return "($number:$number:$number)"
}

# Give the SDF text of a design's results: an INTERCONNECT for every sink
# of every computed net, holding the largest value over the driver's arcs,
# and an IOPATH for every arc of every driving cell. unit is the Liberty's
# time unit in seconds. A net of the design that is neither computed nor
# left out fails with its name.
proc ::jetra::sdf::text {design results unit digits} {
    if {![string is integer -strict $digits] || $digits < 1 || $digits > 12} {
        error "the digits '$digits' are not a whole number from 1 to 12"
    }
    set missing {}
    dict for {net record} [dict get $design nets] {
        if {![dict exists $results nets $net] && ![dict exists $results left_out $net]} {
            lappend missing $net
        }
    }
    if {[llength $missing] > 0} {
        error "the nets [join [lsort -dictionary $missing] {, }] have not been computed"
    }
    set exponent [expr {int(round(log10($unit)))}]
    set scale [dict get {-9 1ns -12 1ps -6 1us -15 1fs -3 1ms 0 1s} $exponent]

    # Header
    set lines [list "(DELAYFILE" " (SDFVERSION \"3.0\")" " (DESIGN \"[dict get $design name]\")" \
        " (VENDOR \"Jetra\")" " (PROGRAM \"jetra_write_sdf\")" " (VERSION \"[package provide jetra]\")" \
        " (DIVIDER /)" " (TIMESCALE $scale)"]

    # Interconnects of the top cell
    set interconnects {}
    set paths [dict create]
    foreach net [lsort -dictionary [dict keys [dict get $results nets]]] {
        set result [dict get $results nets $net]
        set driver [dict get $result driver]
        foreach sink [dict get $result sinks] {
            set what "$net, $driver to $sink"
            lappend interconnects "    (INTERCONNECT [escape $driver] [escape $sink]\
                [value [dict get $result interconnect $sink rise] $unit $digits $what]\
                [value [dict get $result interconnect $sink fall] $unit $digits $what])"
        }
        if {[dict get $result kind] eq "cell"} {
            set instance [dict get $design pins $driver instance]
            set output [dict get $design pins $driver port]
            dict for {key stage} [dict get $result stages] {
                lassign $key related edge
                dict set paths $instance [list $related $output] $edge [dict get $stage pin delay]
                dict set paths $instance cell [dict get $result cell]
            }
        }
    }
    lappend lines " (CELL" "  (CELLTYPE \"[dict get $design name]\")" "  (INSTANCE)" "  (DELAY" "   (ABSOLUTE" \
        {*}$interconnects "   )" "  )" " )"

    # IO paths of each driving cell
    foreach instance [lsort -dictionary [dict keys $paths]] {
        set cell [dict get $paths $instance cell]
        lappend lines " (CELL" "  (CELLTYPE \"$cell\")" "  (INSTANCE [escape $instance])" "  (DELAY" "   (ABSOLUTE"
        foreach arc [lsort -dictionary [dict keys [dict remove [dict get $paths $instance] cell]]] {
            lassign $arc related output
            set what "$instance $related to $output"
            foreach edge {rise fall} {
                if {![dict exists $paths $instance $arc $edge]} {
                    error "$what: the $edge delay has not been computed"
                }
            }
            lappend lines "    (IOPATH [escape $related] [escape $output]\
                [value [dict get $paths $instance $arc rise] $unit $digits $what]\
                [value [dict get $paths $instance $arc fall] $unit $digits $what])"
        }
        lappend lines "   )" "  )" " )"
    }
    lappend lines ")" ""
    return [join $lines \n]
}

# Write the SDF of a design's results. The text goes to a temporary file
# beside the target, which is renamed onto it only when complete, so an
# error leaves any earlier file of the same name as it was.
proc ::jetra::sdf::write {path design results unit digits} {
    set text [text $design $results $unit $digits]
    set folder [file dirname [file normalize $path]]
    set temporary [file join $folder .[file tail $path].[pid].partial]
    try {
        set channel [open $temporary w]
        puts -nonewline $channel $text
        close $channel
        file rename -force $temporary $path
    } on error {message options} {
        catch {close $channel}
        file delete -force $temporary
        return -options $options $message
    }
    return $path
}
