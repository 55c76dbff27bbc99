# Crossings of two-exponential waveforms

namespace eval ::jetra::crossing {
    variable steps 100
    variable expansions 200
    variable tolerance 1e-6
    variable precision 1e-12
}

# Give a two-exponential waveform's terms as the flat list a1 tau1 a2 tau2,
# checked
proc ::jetra::crossing::terms {waveform where} {
    if {[llength $waveform] != 2} {
        error "$where: a crossing needs a waveform of two exponentials, not [llength $waveform] terms"
    }
    set terms {}
    foreach term $waveform {
        lassign $term a tau power
        if {[llength $term] != 3 || ![string is double -strict $a] || ![string is double -strict $tau] || $power ne "0"} {
            error "$where: the term '$term' is no exponential {a tau 0}"
        }
        if {$tau <= 0.0} {
            error "$where: the term '$term' has a time constant that is not positive"
        }
        lappend terms $a $tau
    }
    return $terms
}

# Give the value and the first two derivatives at time t
proc ::jetra::crossing::derivatives {terms t} {
    lassign $terms a1 tau1 a2 tau2
    set decay1 [expr {exp(-$t / $tau1)}]
    set decay2 [expr {exp(-$t / $tau2)}]
    return [list \
        [expr {$a1 * (1.0 - $decay1) + $a2 * (1.0 - $decay2)}] \
        [expr {$a1 * $decay1 / $tau1 + $a2 * $decay2 / $tau2}] \
        [expr {-$a1 * $decay1 / ($tau1 * $tau1) - $a2 * $decay2 / ($tau2 * $tau2)}]]
}

# Give the thesis's quadratic: the waveform's value and first two
# derivatives at its area point x1 y1 + x2 y2, as {area value first second}
proc ::jetra::crossing::quadratic {terms} {
    lassign $terms a1 tau1 a2 tau2
    set area [expr {$a1 * $tau1 + $a2 * $tau2}]
    return [list $area {*}[derivatives $terms $area]]
}

# Give the thesis's estimate: the crossing of the quadratic that matches
# the waveform at its area point, the root nearest to that point. Where the
# quadratic never reaches the level, the tangent's crossing stands in.
proc ::jetra::crossing::estimate {terms level} {
    return [root [quadratic $terms] $level]
}

# Give the estimate of a level from the quadratic
proc ::jetra::crossing::root {quadratic level} {
    lassign $quadratic area value first second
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
proc ::jetra::crossing::pieces {terms} {
    lassign $terms a1 tau1 a2 tau2
    if {$tau1 == $tau2 || $a1 * $a2 >= 0.0} {
        return [list {0.0 inf}]
    }

    # Name the slow term 1
    if {$tau1 < $tau2} {
        lassign $terms a2 tau2 a1 tau1
    }
    set ratio [expr {-($a2 / $tau2) / ($a1 / $tau1)}]
    if {$ratio <= 1.0} {
        return [list {0.0 inf}]
    }
    set turn [expr {log($ratio) / (1.0 / $tau2 - 1.0 / $tau1)}]
    return [list [list 0.0 $turn] [list $turn inf]]
}

# Give the time at which a two-exponential waveform first crosses a level,
# as a dict of time and estimate (the thesis's quadratic). On the first
# monotonic piece that holds the level, the search probes at the estimate
# and then at doubling steps past it until the crossing is bracketed.
# Newton steps from the estimate, or from the bracket's end nearest it,
# then narrow the bracket. A step bisects the bracket instead where Newton
# would leave it or would not halve the step before last. The search ends
# once a step is below precision times the time, and fails after the
# namespace's count of steps.
proc ::jetra::crossing::find {waveform level where} {
    variable tolerance
    set terms [terms $waveform $where]
    if {![string is double -strict $level]} {
        error "$where: the level '$level' is no number"
    }
    lassign $terms a1 tau1 a2 tau2
    if {abs($a1 + $a2 - 1.0) > $tolerance} {
        error "$where: the waveform's coefficients sum to [expr {$a1 + $a2}], not 1"
    }
    set estimate [estimate $terms $level]
    return [dict create time [search $terms [pieces $terms] $level $estimate $where] estimate $estimate]
}

# Give the crossings of a waveform at each of a list of levels, as a list
# of {time estimate}, sharing the checks, the pieces and the quadratic
proc ::jetra::crossing::levels {waveform levels where} {
    variable tolerance
    set terms [terms $waveform $where]
    lassign $terms a1 tau1 a2 tau2
    if {abs($a1 + $a2 - 1.0) > $tolerance} {
        error "$where: the waveform's coefficients sum to [expr {$a1 + $a2}], not 1"
    }
    set pieces ""
    set quadratic [quadratic $terms]
    if {$tau1 >= $tau2} {
        lassign [list $a1 $tau1 $a2 $tau2] slow slow_tau fast fast_tau
    } else {
        lassign [list $a2 $tau2 $a1 $tau1] slow slow_tau fast fast_tau
    }
    set slow_rate [expr {$slow / $slow_tau}]
    set fast_rate [expr {$fast / $fast_tau}]
    lmap level $levels {
        set estimate [root $quadratic $level]

        # Start where the slow term alone crosses, where the fast term has
        # died away there, since the quadratic's estimate is poor at 10%
        # and 90%. A waveform that turns once, below 0 or above 1, crosses a
        # level between them once, so a time where plain Newton steps from
        # there settle is the crossing, and the bracketed search takes the
        # levels where they do not.
        set start $estimate
        set rest [expr {1.0 - $level}]
        set found ""
        if {$rest > 0.0 && $rest < 1.0 && $slow > $rest} {
            set time [expr {$slow_tau * log($slow / $rest)}]
            if {abs($fast) * exp(-$time / $fast_tau) <= 0.1 * $rest} {
                set start $time
                set found [newton $slow $slow_tau $slow_rate $fast $fast_tau $fast_rate $rest $time]
            }
        }
        if {$found eq ""} {
            if {$pieces eq ""} {
                set pieces [pieces $terms]
            }
            set found [search $terms $pieces $level $start $where]
        }
        list $found $estimate
    }
}

# Give the time at which a waveform crosses the level 1 - rest by Newton
# steps from a start near it, or the empty string where they do not settle
# within eight steps, or the count where that is fewer, on a rising part at
# a positive time
proc ::jetra::crossing::newton {slow slow_tau slow_rate fast fast_tau fast_rate rest time} {
    variable precision
    variable steps
    set count [expr {$steps < 8 ? $steps : 8}]
    for {set step 0} {$step < $count} {incr step} {
        set decay1 [expr {exp(-$time / $slow_tau)}]
        set decay2 [expr {exp(-$time / $fast_tau)}]
        set slope [expr {$slow_rate * $decay1 + $fast_rate * $decay2}]
        if {!($slope > 0.0)} {
            return ""
        }
        set change [expr {($slow * $decay1 + $fast * $decay2 - $rest) / $slope}]
        set time [expr {$time + $change}]
        if {!($time > 0.0)} {
            return ""
        }
        if {abs($change) <= $precision * $time} {
            return $time
        }
    }
    return ""
}

# Give the time at which the waveform of terms first crosses a level, on
# the first of its monotonic pieces that holds the level
proc ::jetra::crossing::search {terms pieces level estimate where} {
    variable steps
    variable expansions
    variable precision
    lassign $terms a1 tau1 a2 tau2
    set final [expr {$a1 + $a2}]
    set scale [expr {$tau1 > $tau2 ? $tau1 : $tau2}]
    set remainder [expr {$final - $level}]
    set rate1 [expr {$a1 / $tau1}]
    set rate2 [expr {$a2 / $tau2}]

    foreach piece $pieces {
        lassign $piece begin end

        # Take v - level at the piece's ends, as the search takes it
        set begin_difference [expr {$begin == 0.0 ? $remainder - $final : $remainder - ($a1 * exp(-$begin / $tau1) + $a2 * exp(-$begin / $tau2))}]
        if {$end eq "inf"} {
            set end_difference $remainder
        } else {
            set end_difference [expr {$remainder - ($a1 * exp(-$end / $tau1) + $a2 * exp(-$end / $tau2))}]
        }
        if {$begin_difference * $end_difference > 0.0 || $begin_difference == 0.0 || ($end eq "inf" && $end_difference == 0.0)} {
            continue
        }

        # Hold the first probe to the piece. Where the level lies between
        # the piece's start and the final value, also hold it to the time
        # after which the two terms stay within the level's distance of the
        # final value, since the tangent that stands in for the quadratic
        # can put the estimate orders of magnitude past the crossing.
        set time $estimate
        if {$begin_difference * $remainder < 0.0} {
            set settled [expr {$scale * log((abs($a1) + abs($a2)) / abs($remainder))}]
            if {$time > $settled} {
                set time $settled
            }
        }
        set time [expr {$time < $begin ? $begin : ($time > $end ? $end : $time)}]

        # Search the piece
        set rising [expr {$begin_difference < 0.0}]
        set low $begin
        set high $end
        set open 1
        set width [expr {$time - $begin > $scale ? $time - $begin : $scale}]
        set expansion 0
        set count 0
        while 1 {
            set decay1 [expr {exp(-$time / $tau1)}]
            set decay2 [expr {exp(-$time / $tau2)}]
            set difference [expr {$remainder - ($a1 * $decay1 + $a2 * $decay2)}]
            set slope [expr {$rate1 * $decay1 + $rate2 * $decay2}]
            if {$difference == 0.0} {
                return $time
            }

            # Update the bracket
            if {($difference < 0.0) == $rising} {
                set low $time
                set low_difference $difference
                set low_slope $slope
            } else {
                set high $time
                if {$open} {
                    set open 0
                    set last [expr {$high - $low}]
                    set before $last

                    # Step from the low end where doubling closed the
                    # bracket, since it lies nearest the estimate
                    if {$expansion > 0} {
                        set time $low
                        set difference $low_difference
                        set slope $low_slope
                    }
                }
            }

            # Double an open bracket, up to the piece's end
            if {$open} {
                if {[incr expansion] > $expansions} {
                    error "$where: no bracket of the level $level after $expansions expansions"
                }
                set time [expr {$low + $width < $end ? $low + $width : $end}]
                set width [expr {2.0 * $width}]
                continue
            }

            # Take a Newton step, ending on one below the precision
            if {[incr count] > $steps} {
                error "$where: the crossing of $level did not settle in the step limit of $steps"
            }
            set next $low
            if {$slope != 0.0} {
                set step [expr {$difference / $slope}]
                set next [expr {$time - $step}]
                if {($step < 0.0 ? -$step : $step) <= $precision * $time} {
                    return $next
                }
            }

            # Bisect where Newton leaves the bracket or slows
            if {$next <= $low || $next >= $high || 4.0 * ($next - $time) ** 2 > $before * $before} {
                set next [expr {($low + $high) / 2.0}]
                if {$high - $low <= 2.0 * $precision * $next} {
                    return $next
                }
            }
            set before $last
            set last [expr {$next - $time}]
            set time $next
        }
    }
    error "$where: the waveform never crosses [format %.6g $level]"
}
