# Table grids, bilinear interpolation and interval splitting

namespace eval ::char::grid {}

# Give a grid value as text with six significant digits, so that a point is
# written the same way in every deck, cache key and table.
proc ::char::grid::number {value} {
    return [format %.6g $value]
}

# Give count points from first to last in geometric steps.
proc ::char::grid::geometric {first last count} {
    if {$count < 2 || $first <= 0 || $last <= $first} {
        error "a geometric grid needs two or more points from a positive first value up to a larger last one"
    }
    set ratio [expr {pow(double($last) / $first, 1.0 / ($count - 1))}]
    set points {}
    for {set k 0} {$k < $count - 1} {incr k} {
        lappend points [number [expr {$first * pow($ratio, $k)}]]
    }
    lappend points [number $last]
    return $points
}

# Give the midpoint of two grid values
proc ::char::grid::middle {low high} {
    return [number [expr {($low + $high) / 2.0}]]
}

# Give the interval k with index(k) <= x <= index(k+1).
proc ::char::grid::locate {index x} {
    set last [expr {[llength $index] - 1}]
    if {$last < 1} {
        error "an index needs two or more points"
    }
    set slack [expr {1e-9 * ([lindex $index end] - [lindex $index 0])}]
    if {$x < [lindex $index 0] - $slack || $x > [lindex $index end] + $slack} {
        error "$x lies outside the index [lindex $index 0] to [lindex $index end]"
    }
    for {set k 0} {$k < $last - 1} {incr k} {
        if {$x <= [lindex $index [expr {$k + 1}]]} {
            return $k
        }
    }
    return [expr {$last - 1}]
}

# Interpolate a table bilinearly. values holds one row for each point of
# index1, with one entry for each point of index2.
proc ::char::grid::bilinear {index1 index2 values x y} {
    if {[llength $values] != [llength $index1]} {
        error "the table has [llength $values] rows for [llength $index1] points of index_1"
    }
    foreach row $values {
        if {[llength $row] != [llength $index2]} {
            error "a table row has [llength $row] entries for [llength $index2] points of index_2"
        }
    }
    set i [locate $index1 $x]
    set j [locate $index2 $y]
    lassign [lrange $index1 $i [expr {$i + 1}]] x0 x1
    lassign [lrange $index2 $j [expr {$j + 1}]] y0 y1
    set u [expr {double($x - $x0) / ($x1 - $x0)}]
    set w [expr {double($y - $y0) / ($y1 - $y0)}]
    set row0 [lindex $values $i]
    set row1 [lindex $values [expr {$i + 1}]]
    set f00 [lindex $row0 $j]
    set f01 [lindex $row0 [expr {$j + 1}]]
    set f10 [lindex $row1 $j]
    set f11 [lindex $row1 [expr {$j + 1}]]
    return [expr {(1 - $u) * (1 - $w) * $f00 + (1 - $u) * $w * $f01 + $u * (1 - $w) * $f10 + $u * $w * $f11}]
}

# Tell whether an interpolated value is within share of the simulated one,
# or within floor, whichever is larger.
proc ::char::grid::within {simulated interpolated share floor} {
    set allowed [expr {max($share * abs($simulated), $floor)}]
    return [expr {abs($simulated - $interpolated) <= $allowed}]
}

# Give the check points of a grid as {kind i j slew load}. A slew check lies
# halfway along slew interval i at load point j, a load check halfway along
# load interval j at slew point i, and a centre check in the middle of both.
proc ::char::grid::checks {index1 index2} {
    set found {}
    set n1 [llength $index1]
    set n2 [llength $index2]
    for {set i 0} {$i < $n1} {incr i} {
        for {set j 0} {$j < $n2} {incr j} {
            set x [lindex $index1 $i]
            set y [lindex $index2 $j]
            if {$i < $n1 - 1} {
                set xm [middle $x [lindex $index1 [expr {$i + 1}]]]
                lappend found [list slew $i $j $xm $y]
            }
            if {$j < $n2 - 1} {
                set ym [middle $y [lindex $index2 [expr {$j + 1}]]]
                lappend found [list load $i $j $x $ym]
            }
            if {$i < $n1 - 1 && $j < $n2 - 1} {
                lappend found [list centre $i $j $xm $ym]
            }
        }
    }
    return $found
}

# Decide which intervals to split. lookup is a command that is called with
# slew, load and quantity and gives the simulated value there. A slew or load
# check that misses splits its own interval. A centre that misses while
# neither of its intervals splits already splits both. Gives the slew
# intervals, the load intervals and the misses as {kind i j quantity error}.
proc ::char::grid::splits {index1 index2 lookup quantities share floor} {
    foreach quantity $quantities {
        set table {}
        foreach x $index1 {
            set row {}
            foreach y $index2 {
                lappend row [{*}$lookup $x $y $quantity]
            }
            lappend table $row
        }
        dict set tables $quantity $table
    }

    # Judge every check point
    set slews {}
    set loads {}
    set centres {}
    set misses {}
    foreach check [checks $index1 $index2] {
        lassign $check kind i j x y
        foreach quantity $quantities {
            set simulated [{*}$lookup $x $y $quantity]
            set interpolated [bilinear $index1 $index2 [dict get $tables $quantity] $x $y]
            if {[within $simulated $interpolated $share $floor]} {
                continue
            }
            lappend misses [list $kind $i $j $quantity [expr {$interpolated - $simulated}]]
            switch -- $kind {
                slew { lappend slews $i }
                load { lappend loads $j }
                centre { lappend centres [list $i $j] }
            }
        }
    }

    # Split both intervals of centres that no edge check explains
    set slews [lsort -integer -unique $slews]
    set loads [lsort -integer -unique $loads]
    set both_slews {}
    set both_loads {}
    foreach centre $centres {
        lassign $centre i j
        if {$i ni $slews && $j ni $loads} {
            lappend both_slews $i
            lappend both_loads $j
        }
    }
    set slews [lsort -integer -unique [concat $slews $both_slews]]
    set loads [lsort -integer -unique [concat $loads $both_loads]]
    return [list $slews $loads $misses]
}

# Insert the midpoint of each listed interval into an index.
proc ::char::grid::refine {index intervals} {
    set result {}
    set last [expr {[llength $index] - 1}]
    for {set k 0} {$k <= $last} {incr k} {
        lappend result [lindex $index $k]
        if {$k < $last && $k in $intervals} {
            lappend result [middle [lindex $index $k] [lindex $index [expr {$k + 1}]]]
        }
    }
    return $result
}
