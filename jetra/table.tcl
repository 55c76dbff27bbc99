# NLDM table lookup

namespace eval ::jetra::table {
    variable checked [dict create]
    variable limit 256
}

# Give the table stored under a key of a library's tables, or fail
proc ::jetra::table::table {tables key where} {
    if {[catch {dict size $tables}]} {
        error "$where: the library's tables are not a dict"
    }
    if {![dict exists $tables $key]} {
        error "$where: the library has no $key table"
    }
    return [dict get $tables $key]
}

# Tell whether a value is a finite number. A non-number compares with
# -Inf as a string, so it is tested first.
proc ::jetra::table::finite {value} {
    return [expr {[string is double -strict $value] && $value > -Inf && $value < Inf}]
}

# Check an index: a list of at least two finite points that rises strictly
proc ::jetra::table::axis {points name where} {
    if {[catch {llength $points} count]} {
        error "$where: $name is not a list"
    }
    if {$count < 2} {
        error "$where: $name has $count point[expr {$count == 1 ? "" : "s"}], where two are needed"
    }
    set before ""
    set position 0
    foreach point $points {
        incr position
        if {![finite $point]} {
            error "$where: $name point $position is '$point', which is not a finite number"
        }
        if {$before ne "" && $point <= $before} {
            error "$where: $name does not rise at point $position, $before then $point"
        }
        set before $point
    }
    return $count
}

# Give the lower point of the interval that holds a value, clamped to the
# first and last intervals, and the value's fraction of that interval. A
# value on an inner point takes the interval that starts there, so its
# fraction is exactly zero.
proc ::jetra::table::interval {points count value} {
    set lower 0
    while {$lower < $count - 2 && $value >= [lindex $points [expr {$lower + 1}]]} {
        incr lower
    }
    set low [lindex $points $lower]
    set high [lindex $points [expr {$lower + 1}]]
    return [list $lower [expr {($value - $low) / ($high - $low)}]]
}

# Check a table's keys, indexes, rows and values
proc ::jetra::table::check {table where} {
    if {[catch {dict size $table}]} {
        error "$where: the table is not a dict"
    }
    foreach name {index_1 index_2 values} {
        if {![dict exists $table $name]} {
            error "$where: the table has no $name"
        }
    }
    set count1 [axis [dict get $table index_1] index_1 $where]
    set count2 [axis [dict get $table index_2] index_2 $where]
    set rows [dict get $table values]
    if {[catch {llength $rows} count]} {
        error "$where: values is not a list"
    }
    if {$count != $count1} {
        error "$where: $count rows of values for $count1 index_1 points"
    }
    set row_number 0
    foreach row $rows {
        incr row_number
        if {[catch {llength $row} count]} {
            error "$where: row $row_number of values is not a list"
        }
        if {$count != $count2} {
            error "$where: row $row_number holds $count values for $count2 index_2 points"
        }
        set column 0
        foreach value $row {
            incr column
            if {![string is double -strict $value] || !($value > -Inf && $value < Inf)} {
                error "$where: row $row_number value $column is '$value', which is not a finite number"
            }
        }
    }
}

# Look a table up at a slew (index_1, seconds) and a load (index_2,
# farads). Gives a dict of value, bilinear inside the indexes and
# extrapolated from the edge intervals outside them, and outside, the
# axes that the query left as {index_1 below} and the like.
proc ::jetra::table::lookup {table slew load where} {
    variable checked
    variable limit

    # Check a table value only the first time it comes, since checking
    # every entry costs about ten lookups on the library's largest
    # tables. A Tcl value cannot change, so a value that passed stays good.
    # The record is emptied when it holds limit tables.
    if {![dict exists $checked $table]} {
        check $table $where
        if {[dict size $checked] >= $limit} {
            set checked [dict create]
        }
        dict set checked $table {}
    }

    # Check the query
    if {![finite $slew]} {
        error "$where: the slew '$slew' is not a finite number"
    }
    if {![finite $load]} {
        error "$where: the load '$load' is not a finite number"
    }
    set slews [dict get $table index_1]
    set loads [dict get $table index_2]
    set rows [dict get $table values]

    # Name the edges that the query left
    set outside {}
    if {$slew < [lindex $slews 0]} {
        lappend outside {index_1 below}
    } elseif {$slew > [lindex $slews end]} {
        lappend outside {index_1 above}
    }
    if {$load < [lindex $loads 0]} {
        lappend outside {index_2 below}
    } elseif {$load > [lindex $loads end]} {
        lappend outside {index_2 above}
    }

    # Interpolate in both axes, in the order of the terms of OpenSTA's
    # two-axis table so that a grid point gives its entry exactly
    lassign [interval $slews [llength $slews] $slew] i dx1
    lassign [interval $loads [llength $loads] $load] j dx2
    set y00 [lindex $rows $i $j]
    set y01 [lindex $rows $i $j+1]
    set y10 [lindex $rows $i+1 $j]
    set y11 [lindex $rows $i+1 $j+1]
    set value [expr {(1.0 - $dx1) * (1.0 - $dx2) * $y00 + $dx1 * (1.0 - $dx2) * $y10
        + $dx1 * $dx2 * $y11 + (1.0 - $dx1) * $dx2 * $y01}]
    return [dict create value $value outside $outside]
}
