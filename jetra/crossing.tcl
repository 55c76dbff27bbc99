# Crossings of two-exponential waveforms

namespace eval ::jetra::crossing {
    variable golden_steps 100
    variable expansions 200
    variable tolerance 1e-6
}

# Give a two-exponential waveform's terms as {a tau} pairs, checked
proc ::jetra::crossing::terms {waveform where} {
    if {[llength $waveform] != 2} {
        error "$where: a crossing needs a waveform of two exponentials, not [llength $waveform] terms"
    }
    set pairs {}
    foreach term $waveform {
        lassign $term a tau power
        if {[llength $term] != 3 || ![string is double -strict $a] || ![string is double -strict $tau] || $power ne "0"} {
            error "$where: the term '$term' is no exponential {a tau 0}"
        }
        if {$tau <= 0.0} {
            error "$where: the term '$term' has a time constant that is not positive"
        }
        lappend pairs [list $a $tau]
    }
    return $pairs
}

# Give the value and the first two derivatives at time t
proc ::jetra::crossing::derivatives {pairs t} {
    set value 0.0
    set first 0.0
    set second 0.0
    foreach pair $pairs {
        lassign $pair a tau
        set decay [expr {exp(-$t / $tau)}]
        set value [expr {$value + $a * (1.0 - $decay)}]
        set first [expr {$first + $a * $decay / $tau}]
        set second [expr {$second - $a * $decay / ($tau * $tau)}]
    }
    return [list $value $first $second]
}

# Give the thesis's estimate: the crossing of the quadratic that matches
# the waveform at its area point x1 y1 + x2 y2, the root nearest to that
# point. Where the quadratic never reaches the level, the tangent's
# crossing stands in.
proc ::jetra::crossing::estimate {pairs level} {
    set area 0.0
    foreach pair $pairs {
        lassign $pair a tau
        set area [expr {$area + $a * $tau}]
    }
    lassign [derivatives $pairs $area] value first second
    set c [expr {$value - $level}]
    set b $first
    set a [expr {$second / 2.0}]
    set discriminant [expr {$b * $b - 4.0 * $a * $c}]
    if {$a == 0.0 || $discriminant < 0.0} {
        if {$b == 0.0} {
            return $area
        }
        return [expr {$area - $c / $b}]
    }

    # Take the root nearer the area point by the stable form
    set q [expr {-($b + ($b >= 0.0 ? 1.0 : -1.0) * sqrt($discriminant)) / 2.0}]
    if {$q == 0.0} {
        return $area
    }
    set first [expr {$c / $q}]
    set second [expr {$q / $a}]
    return [expr {$area + (abs($first) <= abs($second) ? $first : $second)}]
}

# Give the pieces of time on which the waveform is monotonic, as {begin
# end} with end "inf" for the last. Two exponentials turn at most once.
proc ::jetra::crossing::pieces {pairs} {
    lassign [lsort -real -decreasing -index 1 $pairs] slow fast
    lassign $slow a1 y1
    lassign $fast a2 y2
    if {$y1 == $y2 || $a1 * $a2 >= 0.0} {
        return [list {0.0 inf}]
    }
    set ratio [expr {-($a2 / $y2) / ($a1 / $y1)}]
    if {$ratio <= 1.0} {
        return [list {0.0 inf}]
    }
    set turn [expr {log($ratio) / (1.0 / $y2 - 1.0 / $y1)}]
    return [list [list 0.0 $turn] [list $turn inf]]
}

# Give the time at which a two-exponential waveform first crosses a level,
# as a dict of time and estimate (the thesis's quadratic). The search starts
# at the estimate, brackets the crossing on a monotonic piece, narrows the
# bracket by golden-section search on |v - level| for a fixed count of
# steps and ends with one Newton step.
proc ::jetra::crossing::find {waveform level where} {
    variable golden_steps
    variable expansions
    variable tolerance
    set pairs [terms $waveform $where]
    if {![string is double -strict $level]} {
        error "$where: the level '$level' is no number"
    }
    set final [tcl::mathop::+ {*}[lmap pair $pairs {lindex $pair 0}]]
    if {abs($final - 1.0) > $tolerance} {
        error "$where: the waveform's coefficients sum to $final, not 1"
    }
    set estimate [estimate $pairs $level]
    set scale [tcl::mathfunc::max {*}[lmap pair $pairs {lindex $pair 1}]]

    foreach piece [pieces $pairs] {
        lassign $piece begin end
        set start [lindex [derivatives $pairs $begin] 0]
        set stop [expr {$end eq "inf" ? $final : [lindex [derivatives $pairs $end] 0]}]
        if {($level - $start) * ($level - $stop) > 0.0 || $level == $start} {
            continue
        }
        set rising [expr {$stop > $start}]

        # Bracket from the estimate
        set from $begin
        set to [expr {$estimate > $begin && ($end eq "inf" || $estimate < $end) ? $estimate : $begin + $scale}]
        if {$end ne "inf" && $to >= $end} {
            set to $end
        }
        set width [expr {max($to - $begin, $scale)}]
        set count 0
        while {(([lindex [derivatives $pairs $to] 0] - $level) > 0.0) != $rising} {
            if {$end ne "inf"} {
                set to $end
                break
            }
            if {[incr count] > $expansions} {
                error "$where: no bracket of the level $level after $expansions expansions"
            }
            set from $to
            set to [expr {$to + $width}]
            set width [expr {2.0 * $width}]
        }

        # Narrow by golden section
        set ratio [expr {(sqrt(5.0) - 1.0) / 2.0}]
        set a $from
        set b $to
        set c [expr {$b - $ratio * ($b - $a)}]
        set d [expr {$a + $ratio * ($b - $a)}]
        set fc [expr {abs([lindex [derivatives $pairs $c] 0] - $level)}]
        set fd [expr {abs([lindex [derivatives $pairs $d] 0] - $level)}]
        for {set step 0} {$step < $golden_steps} {incr step} {
            if {$fc < $fd} {
                set b $d
                set d $c
                set fd $fc
                set c [expr {$b - $ratio * ($b - $a)}]
                set fc [expr {abs([lindex [derivatives $pairs $c] 0] - $level)}]
            } else {
                set a $c
                set c $d
                set fc $fd
                set d [expr {$a + $ratio * ($b - $a)}]
                set fd [expr {abs([lindex [derivatives $pairs $d] 0] - $level)}]
            }
        }

        # Finish with one Newton step
        set time [expr {($a + $b) / 2.0}]
        lassign [derivatives $pairs $time] value first
        if {$first != 0.0} {
            set newton [expr {$time - ($value - $level) / $first}]
            if {$newton >= $from && $newton <= $to} {
                set time $newton
            }
        }
        return [dict create time $time estimate $estimate]
    }
    error "$where: the waveform never crosses [format %.6g $level]"
}
