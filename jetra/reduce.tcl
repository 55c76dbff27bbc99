# Two-exponential reduction of a waveform

# Settings: the least y1 / y2, the counts of Newton steps and of steps in
# each bisection loop, the share of E that a Newton step may add, the
# rounding floor as a share of the size of E's sums, the share of each
# unknown within which Newton has settled, the share within which a
# bisection's end must be stationary, the bisection's width in log y and
# the floor to which the inner loop may halve on, the widening of the time
# constants' range and its grid factor for the bisection, the grid steps
# each side of the inner loop's hint that it scans, and the share of the
# norm of u below which a term leaves the start scan's range. Tests change
# the counts, the floor and the window and set them back.
#
# The width of 1e-7 puts each time constant within 5e-8 of itself, a
# thousandth of a femtosecond at 20 ps, far below what a delay can show.
# Over 3000 seeded two-segment responses and the 6280 fallback fits of the
# committed cases, E at the end stayed within 0.26 of the growth rule's
# allowance, with its rounding floor, of E at the end with a width of
# 1e-9. The floor of 1e-12 bounds the inner loop's halving on to 17 steps
# below the width.
namespace eval ::jetra::reduce {
    variable ratio 1.01
    variable newton_limit 50
    variable bisection_limit 200
    variable growth 1e-9
    variable rounding 1e-14
    variable settled 1e-10
    variable stationary 1e-3
    variable width 1e-7
    variable floor 1e-12
    variable widening 100.0
    variable grid [expr {10.0 ** 0.125}]
    variable window 3
    variable share 1e-3
}

# Read a waveform into the shape that the fit works on. Times are scaled by
# the largest time constant, so the shape's time constants are at most 1.
# Each term of u = f - 1 is {c power rate}, the value c t^power exp(-rate t).
# Step terms drop out of u, and so do terms with a zero coefficient. The
# shape is single where the waveform is 1 - exp(-t/tau) with no step.
proc ::jetra::reduce::parse {waveform where} {
    if {[catch {llength $waveform} count]} {
        error "$where: the waveform \"$waveform\" is not a list"
    }
    if {$count == 0} {
        error "$where: the waveform has no terms"
    }

    # Check each term
    set final 0.0
    set step 0.0
    set kept {}
    foreach term $waveform {
        if {[catch {llength $term} size] || $size != 3} {
            error "$where: the term \"$term\" is not {a tau power}"
        }
        lassign $term a tau power
        foreach value [list $a $tau] {
            if {![string is double -strict $value] || [catch {expr {abs($value) < Inf}} finite] || !$finite} {
                error "$where: the term \"$term\" holds \"$value\", which is not a finite number"
            }
        }
        if {$power ne "0" && $power ne "1"} {
            error "$where: the term \"$term\" has the power \"$power\", not 0 or 1"
        }
        if {$tau < 0.0} {
            error "$where: the term \"$term\" has a negative time constant"
        }
        if {$power == 1 && $tau == 0.0} {
            error "$where: the term \"$term\" has the power 1 and no time constant"
        }
        if {$power == 0} {
            set final [expr {$final + $a}]
        }
        if {$tau == 0.0} {
            set step [expr {$step + abs($a)}]
        }
        if {$a != 0.0 && $tau > 0.0} {
            lappend kept [list [expr {double($a)}] [expr {double($tau)}] $power]
        }
    }
    if {abs($final - 1.0) > 1e-6} {
        error "$where: the final value is $final, not 1"
    }
    if {[llength $kept] == 0} {
        error "$where: the waveform has no time constant to fit"
    }

    # Scale the times and write the terms of u
    set scale [tcl::mathfunc::max {*}[lmap term $kept {lindex $term 1}]]
    set terms {}
    set taus {}
    foreach term $kept {
        lassign $term a tau power
        set rate [expr {$scale / $tau}]
        lappend taus [expr {$tau / $scale}]
        if {$power == 0} {
            lappend terms [list [expr {-$a}] 0 $rate]
        } else {
            lappend terms [list [expr {$a * $rate}] 1 $rate]
        }
    }

    # Integrate u squared
    set self 0.0
    foreach first $terms {
        lassign $first c p r
        foreach second $terms {
            lassign $second d q s
            set power [expr {$p + $q}]
            set self [expr {$self + $c * $d * [factorial $power] / pow($r + $s, $power + 1)}]
        }
    }

    # Merge the terms of one rate and power for the bisection's sums, as
    # {c rate} pairs of power 0 and of power 1
    set merged [dict create]
    foreach term $terms {
        lassign $term c p r
        dict lappend merged [list $p $r] $c
    }
    set plain {}
    set ramps {}
    dict for {key parts} $merged {
        lassign $key p r
        set c [tcl::mathop::+ {*}$parts]
        if {$c == 0.0} {
            continue
        }
        if {$p == 0} {
            lappend plain $c $r
        } else {
            lappend ramps $c $r
        }
    }

    # Tell a single exponential
    set single [expr {$step == 0.0 && [llength [lsort -unique -real $taus]] == 1
        && [lsearch -index 1 -exact $terms 1] < 0}]
    return [dict create scale $scale terms $terms plain $plain ramps $ramps taus [lsort -real $taus] \
        self $self single $single]
}

# Give n! for the powers that the integrals need
proc ::jetra::reduce::factorial {n} {
    return [lindex {1.0 1.0 2.0 6.0 24.0} $n]
}

# Give the integrals of u exp(-b t) times 1, -t and t^2 over t from 0 to
# infinity, which are U(b) and its first two derivatives in b, and U(b)
# with every coefficient taken positive, for the rounding bound
proc ::jetra::reduce::transform {terms b} {
    set value 0.0
    set first 0.0
    set second 0.0
    set size 0.0
    foreach term $terms {
        lassign $term c p r
        set d [expr {1.0 / ($r + $b)}]
        if {$p == 0} {
            set value [expr {$value + $c * $d}]
            set first [expr {$first - $c * $d * $d}]
            set second [expr {$second + 2.0 * $c * $d * $d * $d}]
            set size [expr {$size + abs($c) * $d}]
        } else {
            set value [expr {$value + $c * $d * $d}]
            set first [expr {$first - 2.0 * $c * $d * $d * $d}]
            set second [expr {$second + 6.0 * $c * $d * $d * $d * $d}]
            set size [expr {$size + abs($c) * $d * $d}]
        }
    }
    return [list $value $first $second $size]
}

# Give (U(b1) - U(b2)) / (b2 - b1) + 1 / (2 b2 (b1 + b2)), so that
# Q = (b2 - b1) times it. The plain difference would lose two digits where
# y1 and y2 lie within a percent of each other, and x1 of order 100 there
# magnifies the loss.
proc ::jetra::reduce::difference {terms b1 b2} {
    set quotient [expr {1.0 / (2.0 * $b2 * ($b1 + $b2))}]
    foreach term $terms {
        lassign $term c p r
        set d1 [expr {1.0 / ($r + $b1)}]
        set d2 [expr {1.0 / ($r + $b2)}]
        if {$p == 0} {
            set quotient [expr {$quotient + $c * $d1 * $d2}]
        } else {
            set quotient [expr {$quotient + $c * (2.0 * $r + $b1 + $b2) * $d1 * $d1 * $d2 * $d2}]
        }
    }
    return $quotient
}

# Give the parts of E that do not depend on x1, in the rates b1 = 1/y1 and
# b2 = 1/y2. With w = exp(-b1 t) - exp(-b2 t) and h = u + exp(-b2 t),
# f - g = h + x1 w, so E = P + 2 x1 Q + x1^2 R with P the integral of h^2,
# Q of h w and R of w^2. Every pair of exponentials integrates to
# 1 / (alpha + beta), and t exp(-alpha t) exp(-beta t) to 1 / (alpha + beta)^2.
proc ::jetra::reduce::parts {shape y1 y2} {
    set terms [dict get $shape terms]
    set b1 [expr {1.0 / $y1}]
    set b2 [expr {1.0 / $y2}]
    set s [expr {$b1 + $b2}]
    lassign [transform $terms $b1] -> first1 second1
    lassign [transform $terms $b2] value2 first2 second2 size2
    set quotient [difference $terms $b1 $b2]

    # Combine the integrals
    set s2 [expr {$s * $s}]
    set s3 [expr {$s2 * $s}]
    set c1 [expr {$b1 * $b1 * $b1}]
    set c2 [expr {$b2 * $b2 * $b2}]
    return [dict create b1 $b1 b2 $b2 \
        P [expr {[dict get $shape self] + 2.0 * $value2 + 0.5 / $b2}] \
        P2 [expr {2.0 * $first2 - 0.5 / ($b2 * $b2)}] \
        P22 [expr {2.0 * $second2 + 1.0 / $c2}] \
        Q [expr {($b2 - $b1) * $quotient}] \
        Q1 [expr {$first1 - 1.0 / $s2}] \
        Q2 [expr {-$first2 - 1.0 / $s2 + 0.5 / ($b2 * $b2)}] \
        Q11 [expr {$second1 + 2.0 / $s3}] \
        Q22 [expr {-$second2 + 2.0 / $s3 - 1.0 / $c2}] \
        Q12 [expr {2.0 / $s3}] \
        R [expr {($b1 - $b2) * ($b1 - $b2) / (2.0 * $b1 * $b2 * $s)}] \
        R1 [expr {($b1 - $b2) * (3.0 * $b1 + $b2) / (2.0 * $b1 * $b1 * $s2)}] \
        R2 [expr {($b2 - $b1) * (3.0 * $b2 + $b1) / (2.0 * $b2 * $b2 * $s2)}] \
        R11 [expr {1.0 / $c1 - 4.0 / $s3}] \
        R22 [expr {1.0 / $c2 - 4.0 / $s3}] \
        R12 [expr {-4.0 / $s3}] \
        size [expr {2.0 * $size2 + 0.5 / $b2}]]
}

# Give x1 where dE/dx1 = 0 for fixed y1 and y2, -Q / R
proc ::jetra::reduce::best {shape y1 y2} {
    set parts [parts $shape $y1 $y2]
    return [expr {-[dict get $parts Q] / [dict get $parts R]}]
}

# Give E, its gradient and its Hessian in (x1, y1, y2), and the size of
# the sums in E that change with the point, which bounds the rounding of a
# difference of two values of E. The integral of u^2 is left out of the
# size, since both values hold the same rounded number for it.
proc ::jetra::reduce::evaluate {shape x y1 y2} {
    set parts [parts $shape $y1 $y2]
    dict with parts {}

    # Differentiate in x1 and the rates
    set e [expr {$P + 2.0 * $x * $Q + $x * $x * $R}]
    set ex [expr {2.0 * $Q + 2.0 * $x * $R}]
    set exx [expr {2.0 * $R}]
    set e1 [expr {2.0 * $x * $Q1 + $x * $x * $R1}]
    set e2 [expr {$P2 + 2.0 * $x * $Q2 + $x * $x * $R2}]
    set ex1 [expr {2.0 * $Q1 + 2.0 * $x * $R1}]
    set ex2 [expr {2.0 * $Q2 + 2.0 * $x * $R2}]
    set e11 [expr {2.0 * $x * $Q11 + $x * $x * $R11}]
    set e22 [expr {$P22 + 2.0 * $x * $Q22 + $x * $x * $R22}]
    set e12 [expr {2.0 * $x * $Q12 + $x * $x * $R12}]

    # Change the rates to time constants, with d/dy = -b^2 d/db
    set q1 [expr {$b1 * $b1}]
    set q2 [expr {$b2 * $b2}]
    set gradient [list $ex [expr {-$q1 * $e1}] [expr {-$q2 * $e2}]]
    set h11 [expr {$q1 * $q1 * $e11 + 2.0 * $q1 * $b1 * $e1}]
    set h22 [expr {$q2 * $q2 * $e22 + 2.0 * $q2 * $b2 * $e2}]
    set h12 [expr {$q1 * $q2 * $e12}]
    set hx1 [expr {-$q1 * $ex1}]
    set hx2 [expr {-$q2 * $ex2}]
    set hessian [list [list $exx $hx1 $hx2] [list $hx1 $h11 $h12] [list $hx2 $h12 $h22]]
    set size [expr {$size + 2.0 * abs($x * $Q) + $x * $x * $R}]
    return [dict create error $e gradient $gradient hessian $hessian size $size]
}

# Give E of a two-exponential fit x1, y1, y2 (seconds) to a waveform, in
# seconds
proc ::jetra::reduce::misfit {waveform x1 y1 y2 where} {
    set shape [parse $waveform $where]
    set scale [dict get $shape scale]
    set state [evaluate $shape $x1 [expr {$y1 / $scale}] [expr {$y2 / $scale}]]
    return [expr {[dict get $state error] * $scale}]
}

# Tell whether E grows from old to new by more than its share of growth
# plus the rounding floor. Rounding near convergence raises E by about an
# ulp, which the share of 1e-9 lets through. The floor is for an E down at
# the rounding of the sums it is formed from, as for a fit that is exact,
# where the rounding is far more than an ulp of E itself.
proc ::jetra::reduce::grows {old new {floor 0.0}} {
    variable growth
    return [expr {$new - $old > $growth * abs($old) + $floor}]
}

# Tell whether E grows from the first state to the second by the growth
# rule, with the rounding floor of the two
proc ::jetra::reduce::higher {first second} {
    variable rounding
    set size [dict get $first size]
    set other [dict get $second size]
    return [grows [dict get $first error] [dict get $second error] [expr {$rounding * ($size > $other ? $size : $other)}]]
}

# Give the rounding floor of a comparison between two states, the rounding
# share of the larger size
proc ::jetra::reduce::slack {first second} {
    variable rounding
    return [expr {$rounding * max([dict get $first size], [dict get $second size])}]
}

# Tell whether E at a state is down at the rounding of the sums it is
# formed from. E is never below zero, so such a point is a least-squares
# minimum to working precision, where the Hessian and the Newton step are
# rounding noise and cannot judge it.
proc ::jetra::reduce::exact {state} {
    variable rounding
    return [expr {[dict get $state error] <= $rounding * [dict get $state size]}]
}

# Give the thesis's initial guess {x1 y1 y2}: y1 the largest and y2 the
# smallest time constant, x1 where dE/dx1 = 0. Where the time constants lie
# within the ratio of each other, the guess is put on the bound instead,
# y1 = ratio y2 centred on the geometric mean of the two.
proc ::jetra::reduce::guess {shape} {
    variable ratio
    set taus [dict get $shape taus]
    set y1 [lindex $taus end]
    set y2 [lindex $taus 0]
    if {$y1 < $ratio * $y2} {
        set centre [expr {sqrt($y1 * $y2)}]
        set y1 [expr {$centre * sqrt($ratio)}]
        set y2 [expr {$y1 / $ratio}]
    }
    return [list [best $shape $y1 $y2] $y1 $y2]
}

# Give the response's two leading terms as a start {x1 y1 y2}: the two
# time constants of power 0 that carry the most area, |c| times the time
# constant, with x1 where dE/dx1 = 0. Gives the empty list where fewer than
# two remain or they lie within the ratio of each other.
proc ::jetra::reduce::leading {shape} {
    variable ratio
    set weighted {}
    foreach {c rate} [dict get $shape plain] {
        lappend weighted [list [expr {abs($c) / $rate}] [expr {1.0 / $rate}]]
    }
    if {[llength $weighted] < 2} {
        return {}
    }
    set weighted [lsort -real -decreasing -index 0 $weighted]
    set taus [lsort -real -decreasing [list [lindex $weighted 0 1] [lindex $weighted 1 1]]]
    lassign $taus y1 y2
    if {$y1 < $ratio * $y2} {
        return {}
    }
    return [list [best $shape $y1 $y2] $y1 $y2]
}

# Start from the response's leading terms. Gives a dict of point and state
# where the start is already exact, or where Newton from it converges to a
# minimum not above E at the guess, and the empty list otherwise.
proc ::jetra::reduce::leading_start {shape first} {
    set start [leading $shape]
    if {$start eq ""} {
        return {}
    }

    # Take a start that is already exact, since a Newton step from it only
    # moves along the valley that rounding leaves flat
    set state [evaluate $shape {*}$start]
    if {[feasible {*}$start] && [exact $state]} {
        return [dict create point $start state $state]
    }
    set run [newton $shape $start]
    set point [dict get $run point]
    set state [dict get $run state]
    if {[dict get $run outcome] ne "converged" || ![feasible {*}$point] || !([minimum $state 0] || [exact $state])
            || [grows [dict get $first error] [dict get $state error] [slack $first $state]]} {
        return {}
    }
    return [dict create point $point state $state]
}

# Tell whether a point lies in the feasible region. A point placed on the
# bound as y2 = y1 / ratio may miss it by an ulp, which is let through.
proc ::jetra::reduce::feasible {x y1 y2} {
    variable ratio
    return [expr {$y2 > 0.0 && $y1 > 0.0 && $y1 * (1.0 + 1e-15) >= $ratio * $y2}]
}

# Solve a small linear system by elimination with partial pivoting. Gives
# the empty list where a pivot is zero.
proc ::jetra::reduce::solve {matrix vector} {
    set n [llength $vector]
    set rows [lmap row $matrix value $vector {concat $row $value}]
    for {set k 0} {$k < $n} {incr k} {
        set pivot $k
        for {set i [expr {$k + 1}]} {$i < $n} {incr i} {
            if {abs([lindex $rows $i $k]) > abs([lindex $rows $pivot $k])} {
                set pivot $i
            }
        }
        if {[lindex $rows $pivot $k] == 0.0} {
            return {}
        }
        set swap [lindex $rows $k]
        lset rows $k [lindex $rows $pivot]
        lset rows $pivot $swap
        for {set i [expr {$k + 1}]} {$i < $n} {incr i} {
            set factor [expr {[lindex $rows $i $k] / [lindex $rows $k $k]}]
            for {set j $k} {$j <= $n} {incr j} {
                lset rows $i $j [expr {[lindex $rows $i $j] - $factor * [lindex $rows $k $j]}]
            }
        }
    }
    set result [lrepeat $n 0.0]
    for {set i [expr {$n - 1}]} {$i >= 0} {incr i -1} {
        set sum [lindex $rows $i $n]
        for {set j [expr {$i + 1}]} {$j < $n} {incr j} {
            set sum [expr {$sum - [lindex $rows $i $j] * [lindex $result $j]}]
        }
        lset result $i [expr {$sum / [lindex $rows $i $i]}]
    }
    return $result
}

# Tell whether a symmetric matrix is positive definite, by Cholesky
proc ::jetra::reduce::definite {matrix} {
    set n [llength $matrix]
    set lower [lrepeat $n [lrepeat $n 0.0]]
    for {set j 0} {$j < $n} {incr j} {
        set sum [lindex $matrix $j $j]
        for {set k 0} {$k < $j} {incr k} {
            set sum [expr {$sum - [lindex $lower $j $k] ** 2}]
        }
        if {!($sum > 0.0)} {
            return 0
        }
        set diagonal [expr {sqrt($sum)}]
        lset lower $j $j $diagonal
        for {set i [expr {$j + 1}]} {$i < $n} {incr i} {
            set sum [lindex $matrix $i $j]
            for {set k 0} {$k < $j} {incr k} {
                set sum [expr {$sum - [lindex $lower $i $k] * [lindex $lower $j $k]}]
            }
            lset lower $i $j [expr {$sum / $diagonal}]
        }
    }
    return 1
}

# Give the gradient and Hessian in the unknowns that are free: x1, y1 and
# y2 off the bound, and x1 and the common scale s (y2 = s, y1 = ratio s)
# on it
proc ::jetra::reduce::free {state bound} {
    variable ratio
    set g [dict get $state gradient]
    set h [dict get $state hessian]
    if {!$bound} {
        return [list $g $h]
    }
    set k $ratio
    set xs [expr {$k * [lindex $h 0 1] + [lindex $h 0 2]}]
    set ss [expr {$k * $k * [lindex $h 1 1] + 2.0 * $k * [lindex $h 1 2] + [lindex $h 2 2]}]
    set gs [expr {$k * [lindex $g 1] + [lindex $g 2]}]
    return [list [list [lindex $g 0] $gs] [list [list [lindex $h 0 0] $xs] [list $xs $ss]]]
}

# Tell whether a state is a minimum: the Hessian in the free unknowns must
# be positive definite, and on the bound, the bound must hold E back, so
# that dE/dy2 < 0 there
proc ::jetra::reduce::minimum {state bound} {
    lassign [free $state $bound] -> h
    if {!$bound} {
        return [definite $h]
    }
    return [expr {[definite $h] && [lindex [dict get $state gradient] 2] < 0.0}]
}

# Tell whether the Newton step in the free unknowns from a point is within
# the stationary share of x1 (or of 1, where x1 is smaller) and of each
# time constant, or would lower E by less than the stationary share of E,
# which tells a stationary point from a kink that a bisection can end at.
# The second holds where two time constants near the bound make the
# Hessian so ill-conditioned that a long step in x1 along its valley
# changes E by nothing.
proc ::jetra::reduce::stationary {state point bound} {
    variable stationary
    variable rounding
    lassign [free $state $bound] g h
    set step [solve $h [lmap value $g {expr {-$value}}]]
    if {[llength $step] == 0} {
        return 0
    }
    set predicted [expr {-0.5 * [tcl::mathop::+ {*}[lmap value $g delta $step {expr {$value * $delta}}]]}]
    if {abs($predicted) <= $stationary * abs([dict get $state error]) + $rounding * [dict get $state size]} {
        return 1
    }
    lassign $point x y1 y2
    set scales [expr {$bound ? [list $y2] : [list $y1 $y2]}]
    set settled [expr {abs([lindex $step 0]) <= $stationary * max(1.0, abs($x))}]
    foreach delta [lrange $step 1 end] y $scales {
        set settled [expr {$settled && abs($delta) <= $stationary * $y}]
    }
    return $settled
}

# Run Newton-Raphson on the gradient of E from a point. It has converged
# after a step within the settled share of each unknown, or one whose
# predicted decrease of E, half the Newton decrement, is within the
# rounding of E. The second ends the runs where the Hessian is so
# ill-conditioned that rounding in the gradient keeps the steps from
# settling, as where x2 is small. Gives a dict of outcome (converged,
# count, singular, left or grew), point and state (the last accepted),
# steps (every step solved for, the refused one included) and errors (E
# at the start and after each accepted step).
proc ::jetra::reduce::newton {shape point} {
    variable newton_limit
    variable settled
    variable rounding
    lassign $point x y1 y2
    set state [evaluate $shape $x $y1 $y2]
    set errors [list [dict get $state error]]
    set steps 0
    while 1 {
        set result [dict create point [list $x $y1 $y2] state $state steps $steps errors $errors]
        if {$steps >= $newton_limit} {
            return [dict set result outcome count]
        }
        incr steps
        dict set result steps $steps

        # Solve for the step
        set step [solve [dict get $state hessian] [lmap g [dict get $state gradient] {expr {-$g}}]]
        if {[llength $step] == 0} {
            return [dict set result outcome singular]
        }
        lassign $step dx d1 d2
        set predicted [expr {-0.5 * [tcl::mathop::+ {*}[lmap g [dict get $state gradient] d $step {expr {$g * $d}}]]}]
        set next [list [expr {$x + $dx}] [expr {$y1 + $d1}] [expr {$y2 + $d2}]]
        if {![feasible {*}$next]} {
            return [dict set result outcome left]
        }

        # Refuse a step that makes E grow
        set following [evaluate $shape {*}$next]
        if {[grows [dict get $state error] [dict get $following error] [slack $state $following]]} {
            return [dict set result outcome grew]
        }
        lassign $next x y1 y2
        set state $following
        lappend errors [dict get $state error]
        if {(abs($dx) <= $settled * max(1.0, abs($x)) && abs($d1) <= $settled * $y1 && abs($d2) <= $settled * $y2)
                || abs($predicted) <= $rounding * [dict get $state size]} {
            return [dict create outcome converged point $next state $state steps $steps errors $errors]
        }
    }
}

# Give E, its slopes dE/dy1 and dE/dy2 and its size at y1, y2 and the best
# x1 there, in one pass over the merged terms, as the bisection's many
# calls need. Gives a dict of y2, x (the best x1), error, g1, g2, slope
# (dE/dy2 again, the slope that walk and halve follow), size (that of
# evaluate) and steps (none). The points near, which walk and halve pass
# on, do not matter here.
proc ::jetra::reduce::across {shape y1 y2 near} {
    set b1 [expr {1.0 / $y1}]
    set b2 [expr {1.0 / $y2}]
    set s [expr {$b1 + $b2}]
    set value2 0.0
    set size2 0.0
    set first1 0.0
    set first2 0.0
    set quotient [expr {0.5 / ($b2 * $s)}]
    foreach {c r} [dict get $shape plain] {
        set d1 [expr {1.0 / ($r + $b1)}]
        set d2 [expr {1.0 / ($r + $b2)}]
        set part [expr {$c * $d2}]
        set value2 [expr {$value2 + $part}]
        set size2 [expr {$part < 0.0 ? $size2 - $part : $size2 + $part}]
        set first1 [expr {$first1 - $c * $d1 * $d1}]
        set first2 [expr {$first2 - $part * $d2}]
        set quotient [expr {$quotient + $part * $d1}]
    }
    foreach {c r} [dict get $shape ramps] {
        set d1 [expr {1.0 / ($r + $b1)}]
        set d2 [expr {1.0 / ($r + $b2)}]
        set part [expr {$c * $d2 * $d2}]
        set value2 [expr {$value2 + $part}]
        set size2 [expr {$part < 0.0 ? $size2 - $part : $size2 + $part}]
        set first1 [expr {$first1 - 2.0 * $c * $d1 * $d1 * $d1}]
        set first2 [expr {$first2 - 2.0 * $part * $d2}]
        set quotient [expr {$quotient + $c * (2.0 * $r + $b1 + $b2) * $d1 * $d1 * $d2 * $d2}]
    }

    # Combine the sums
    set t [expr {1.0 / ($s * $s)}]
    set h [expr {0.5 / ($b2 * $b2)}]
    set q [expr {($b2 - $b1) * $quotient}]
    set r [expr {($b1 - $b2) * ($b1 - $b2) / (2.0 * $b1 * $b2 * $s)}]
    set x [expr {-$q / $r}]
    set xq [expr {$x * $q}]
    set e1 [expr {2.0 * $x * ($first1 - $t) + $x * $x * ($b1 - $b2) * (3.0 * $b1 + $b2) * $t / (2.0 * $b1 * $b1)}]
    set e2 [expr {2.0 * $first2 - $h + 2.0 * $x * ($h - $first2 - $t) + $x * $x * ($b2 - $b1) * (3.0 * $b2 + $b1) * $t * $h}]
    set g2 [expr {-$b2 * $b2 * $e2}]
    return [dict create y2 $y2 x $x error [expr {[dict get $shape self] + 2.0 * $value2 + 0.5 / $b2 + $xq}] \
        g1 [expr {-$b1 * $b1 * $e1}] g2 $g2 slope $g2 \
        size [expr {2.0 * $size2 + 0.5 / $b2 + ($xq < 0.0 ? -2.0 * $xq : 2.0 * $xq) + $x * $x * $r}] steps 0]
}

# Give E at y1 and the best x1 for each y2 of a list, as the scans need
# it. With x1 = -Q / R, E = P - Q^2 / R, and Q^2 / R is 2 b1 b2 (b1 + b2)
# times the square of the quotient that difference gives.
proc ::jetra::reduce::sweep {shape y1 points} {
    set self [dict get $shape self]
    set plain [dict get $shape plain]
    set ramps [dict get $shape ramps]
    set b1 [expr {1.0 / $y1}]
    lmap y2 $points {
        set b2 [expr {1.0 / $y2}]
        set s [expr {$b1 + $b2}]
        set value2 0.0
        set quotient [expr {0.5 / ($b2 * $s)}]
        foreach {c r} $plain {
            set part [expr {$c / ($r + $b2)}]
            set value2 [expr {$value2 + $part}]
            set quotient [expr {$quotient + $part / ($r + $b1)}]
        }
        foreach {c r} $ramps {
            set d1 [expr {1.0 / ($r + $b1)}]
            set d2 [expr {1.0 / ($r + $b2)}]
            set value2 [expr {$value2 + $c * $d2 * $d2}]
            set quotient [expr {$quotient + $c * (2.0 * $r + $b1 + $b2) * $d1 * $d1 * $d2 * $d2}]
        }
        expr {$self + 2.0 * $value2 + 0.5 / $b2 - 2.0 * $b1 * $b2 * $s * $quotient * $quotient}
    }
}

# Give the least and the greatest time constant of the terms that matter
# to E. A term matters where its norm, the root of the integral of its
# square, is at least the share of the norm of u. A smaller term moves E
# by at most twice its norm times the root of E, while a stub term with a
# negligible coefficient can widen the range by decades.
proc ::jetra::reduce::span {shape} {
    variable share
    set floor [expr {$share * $share * [dict get $shape self]}]
    set taus {}
    foreach {c r} [dict get $shape plain] {
        if {$c * $c / (2.0 * $r) >= $floor} {
            lappend taus [expr {1.0 / $r}]
        }
    }
    foreach {c r} [dict get $shape ramps] {
        if {$c * $c / (4.0 * $r * $r * $r) >= $floor} {
            lappend taus [expr {1.0 / $r}]
        }
    }
    return [list [tcl::mathfunc::min {*}$taus] [tcl::mathfunc::max {*}$taus]]
}

# Give the grid of time constants, stepping down from high by the grid
# factor while at least low, in rising order
proc ::jetra::reduce::ladder {low high} {
    variable grid
    set values {}
    for {set j 0} {$high / $grid ** $j >= $low} {incr j} {
        set values [linsert $values 0 [expr {$high / $grid ** $j}]]
    }
    return $values
}

# Give every eighth value of a grid, one a decade, counted down from its
# highest
proc ::jetra::reduce::decades {values} {
    set count [llength $values]
    set result {}
    for {set i [expr {($count - 1) % 8}]} {$i < $count} {incr i 8} {
        lappend result [lindex $values $i]
    }
    return $result
}

# Walk downhill in log y from a start within [low, high] until the slope
# changes sign or E grows. The first step is the given length in log y,
# and each next step is twice the one before, up to the grid factor. The
# command is called with a point and the list of its dicts at the points
# walked to before, the latest first and at most two, and gives a dict
# with error (E), size, slope and steps. Gives a dict of kind, left,
# right, anchor, near and steps. The kind is low or high where the walk
# reaches that end with the slope still leading out, and left and right
# are then that end. The kind is bracket where a minimum lies between left
# and right with E below its value at the anchor, the end (left or right)
# whose slope leads in, and near then holds the command's dicts at the
# anchor, at the other end and at the point walked to before, if any. E
# counts as grown by the growth rule with the rounding floor, since near
# the bound it carries rounding of 1e-6 of its value and more. Each point
# walked to counts as a step, against the bisection limit, and so do the
# steps that the command reports.
proc ::jetra::reduce::walk {command start step low high name where} {
    variable grid
    variable bisection_limit
    set longest [expr {log($grid)}]
    set y [expr {min(max($start, $low), $high)}]
    set at [{*}$command $y {}]
    set near [list $at]
    set steps [dict get $at steps]
    set direction [expr {[dict get $at slope] < 0.0 ? 1.0 : -1.0}]
    set walked 0
    while 1 {
        if {($direction > 0 && $y >= $high) || ($direction < 0 && $y <= $low)} {
            set kind [expr {$direction > 0 ? "high" : "low"}]
            return [dict create kind $kind left $y right $y steps $steps]
        }
        if {$walked >= $bisection_limit} {
            error [format "%s: the walk for %s reached its count of %d steps at %.6g of the largest time constant" \
                $where $name $bisection_limit $y]
        }
        incr walked
        incr steps
        set next [expr {min(max($y * exp($direction * $step), $low), $high)}]
        set there [{*}$command $next $near]
        incr steps [dict get $there steps]

        # Bracket where E grows or the slope turns
        set grown [higher $at $there]
        if {$grown || $direction * [dict get $there slope] > 0.0} {
            set anchor [expr {$grown ? $y : $next}]
            set state [expr {$grown ? $at : $there}]
            set other [expr {$grown ? $there : $at}]
            lassign [lsort -real [list $y $next]] left right
            set side [expr {$anchor == $left ? "left" : "right"}]
            return [dict create kind bracket left $left right $right anchor $side \
                near [list $state $other {*}[lrange $near 1 1]] steps $steps]
        }
        set y $next
        set at $there
        set near [list $at {*}[lrange $near 0 0]]
        set step [expr {min(2.0 * $step, $longest)}]
    }
}

# Bisect in log y between left and right, as walk or an earlier call gives
# them, until they are within the width, keeping the anchor at the lowest
# E found. A middle point becomes the anchor where its slope leads on in
# the anchor's direction and E there has not grown, and becomes the other
# end otherwise, so a minimum with E below the anchor's always lies
# between the ends. The command is called with the middle point and near,
# the command's dicts at the anchor, at the other end and at the end left
# behind last. Gives a dict of y (the middle), left, right, anchor, near
# and halvings, which a later call carries on from, and steps, the
# halvings of this call and the steps that the command reports. The
# halvings count against the bisection limit over all calls on a bracket.
proc ::jetra::reduce::halve {command bracket width name where} {
    variable bisection_limit
    set left [expr {log([dict get $bracket left])}]
    set right [expr {log([dict get $bracket right])}]
    set anchor [dict get $bracket anchor]
    set near [dict get $bracket near]
    set halvings 0
    if {[dict exists $bracket halvings]} {
        set halvings [dict get $bracket halvings]
    }
    set steps 0
    while {$right - $left > $width} {
        if {$halvings >= $bisection_limit} {
            error [format "%s: the bisection for %s reached its count of %d steps between %.6g and %.6g of the largest time constant" \
                $where $name $bisection_limit [expr {exp($left)}] [expr {exp($right)}]]
        }
        incr halvings
        incr steps
        set middle [expr {0.5 * ($left + $right)}]
        set at [{*}$command [expr {exp($middle)}] $near]
        lassign $near state other
        incr steps [dict get $at steps]
        set leads [expr {$anchor eq "left" ? [dict get $at slope] < 0.0 : [dict get $at slope] > 0.0}]
        set moves [expr {$leads && ![higher $state $at]}]
        if {$moves} {
            set near [list $at $other $state]
        } else {
            set near [list $state $at $other]
        }
        if {($anchor eq "left") == $moves} {
            set left $middle
        } else {
            set right $middle
        }
    }
    return [dict create y [expr {exp(0.5 * ($left + $right))}] left [expr {exp($left)}] right [expr {exp($right)}] \
        anchor $anchor near $near halvings $halvings steps $steps]
}

# Find the best y2 for a fixed y1, with x1 at its best throughout. Scan E
# at a hint and at the grid's steps from it, as many each side as the
# window, at the given points and at the bound point y2 = y1 / ratio,
# keeping to the range from low to the bound. Walk downhill from the
# least to a change of sign of dE/dy2 and bisect there. A walk from the
# hint itself starts with a step of reach in log y2, so that its bracket,
# and with it the bisection, is short where the hint is close. Gives
# across's dict at the end, with bound (y2 on the bound), edge (y2 held
# at low) and steps.
proc ::jetra::reduce::inner {shape y1 low points hint reach spread where} {
    variable ratio
    variable grid
    variable window
    variable width
    variable floor
    set top [expr {$y1 / $ratio}]
    if {$low > $top} {
        set low $top
    }

    # Scan the window, the points and the bound
    lappend points $hint
    for {set j 1} {$j <= $window} {incr j} {
        lappend points [expr {$hint / $grid ** $j}] [expr {$hint * $grid ** $j}]
    }
    set points [lmap y2 $points {if {$y2 >= $low && $y2 < $top} {set y2} continue}]
    lappend points $top
    set errors [sweep $shape $y1 $points]
    set start [lindex $points [lsearch -exact -real $errors [tcl::mathfunc::min {*}$errors]]]

    # Walk and bisect in y2, in steps of the reach from the hint
    set step [expr {log($grid)}]
    if {$start == $hint && $reach < $step} {
        set step [expr {$reach > $width ? $reach : $width}]
    }
    set command [list [namespace current]::across $shape $y1]
    set found [walk $command $start $step $low $top y2 $where]
    set steps [dict get $found steps]
    switch -- [dict get $found kind] {
        low { return [settle $shape $y1 $low 0 1 $steps] }
        high { return [settle $shape $y1 $top 1 0 $steps] }
    }
    set found [halve $command $found $width y2 $where]
    incr steps [dict get $found steps]

    # Halve on while dE/dy1 differs in sign at the two ends by more than
    # the spread, down to the floor. Where y1 and y2 trade off along a
    # narrow valley, dE/dy1 changes by much across the width, and its sign
    # at the anchor would steer the outer loop away from the minimum.
    while 1 {
        lassign [dict get $found near] state other
        set g1 [dict get $state g1]
        set far [dict get $other g1]
        set span [expr {log([dict get $found right] / [dict get $found left])}]
        if {$g1 * $far >= 0.0 || abs($g1 - $far) <= $spread || $span <= $floor} {
            break
        }
        set found [halve $command $found [expr {0.5 * $span}] y2 $where]
        incr steps [dict get $found steps]
    }
    return [dict merge $state [dict create bound 0 edge 0 steps $steps]]
}

# Give inner's dict for y2 on the bound or held at the grid's end
proc ::jetra::reduce::settle {shape y1 y2 bound edge steps} {
    return [dict merge [across $shape $y1 $y2 {}] [dict create bound $bound edge $edge steps $steps]]
}

# Give the least E over x1 and y2 at y1 as inner gives it, with y1 and its
# slope in y1. By the envelope theorem the slope is dE/dy1 where y2 is
# free or held at the grid's end, and dE/dy1 + dE/dy2 / ratio where y2
# follows the bound. Inner scans the whole grid at the first point, from
# the start's y2, and the decade values elsewhere, from a hint that
# interpolates log y2 in log y1 over the points near. One point gives its
# own y2, which is off by about the step in log y1, the reach. Two give a
# line, off by about a quarter of the square of their distance where log
# y2 curves by 2 in log y1. Three give a parabola, whose own error is of
# the next order, and the reach is a sixteenth of its bend from the line.
# Where the slopes at the first two points rise with y1, the spread is the
# change of dE/dy1 that moves the minimum by no more than makes E grow by a
# tenth of the growth rule with the rounding floor.
proc ::jetra::reduce::outer {shape values decades start where y1 near} {
    variable ratio
    variable grid
    variable growth
    variable rounding
    set low [lindex $values 0]

    # Find the spread
    set spread 0.0
    if {[llength $near] >= 2} {
        lassign $near first second
        set curve [expr {([dict get $second slope] - [dict get $first slope]) / ([dict get $second y1] - [dict get $first y1])}]
        if {$curve > 0.0} {
            set allowed [expr {0.1 * ($growth * abs([dict get $first error]) + $rounding * [dict get $first size])}]
            set spread [expr {sqrt(2.0 * $curve * $allowed)}]
        }
    }

    # Give inner its hint
    set x [expr {log($y1)}]
    lassign [lmap point $near {expr {log([dict get $point y1])}}] x0 x1 x2
    lassign [lmap point $near {expr {log([dict get $point y2])}}] z0 z1 z2
    switch [llength $near] {
        0 {
            set inner [inner $shape $y1 $low $values $start [expr {log($grid)}] $spread $where]
        }
        1 {
            set inner [inner $shape $y1 $low $decades [expr {exp($z0)}] [expr {abs($x - $x0)}] $spread $where]
        }
        2 {
            set line [expr {$z0 + ($x - $x0) * ($z1 - $z0) / ($x1 - $x0)}]
            set inner [inner $shape $y1 $low $decades [expr {exp($line)}] [expr {0.25 * ($x1 - $x0) ** 2}] $spread $where]
        }
        default {
            set line [expr {$z0 + ($x - $x0) * ($z1 - $z0) / ($x1 - $x0)}]
            set bend [expr {($x - $x0) * ($x - $x1) * (($z2 - $z0) / ($x2 - $x0) - ($z1 - $z0) / ($x1 - $x0)) / ($x2 - $x1)}]
            set inner [inner $shape $y1 $low $decades [expr {exp($line + $bend)}] [expr {abs($bend) / 16.0}] $spread $where]
        }
    }
    set slope [dict get $inner g1]
    if {[dict get $inner bound]} {
        set slope [expr {$slope + [dict get $inner g2] / $ratio}]
    }
    dict set inner y1 $y1
    dict set inner slope $slope
    return $inner
}

# Give the start {y1 y2} of least E on a coarse grid of both time
# constants, over the span of the terms that matter and the decade values
# below it. E has more than one basin where the response's time constants
# lie close, and a walk from the guess's y1 can end in the wrong one, on
# the bound.
proc ::jetra::reduce::scan {shape decades} {
    variable ratio
    lassign [span $shape] least greatest
    set coarse [ladder [expr {$least / 3.0}] [expr {$greatest * 3.0}]]
    set below [lmap y2 $decades {if {$y2 < [lindex $coarse 0]} {set y2} continue}]
    set lowest ""
    foreach y1 $coarse {
        set top [expr {$y1 / $ratio}]
        set points [list {*}$below {*}[lmap y2 $coarse {if {$y2 < $top} {set y2} continue}] $top]
        foreach y2 $points error [sweep $shape $y1 $points] {
            if {$lowest eq "" || $error < $lowest} {
                set lowest $error
                set start [list $y1 $y2]
            }
        }
    }
    return $start
}

# Give across's dict on the bound y2 = y1 / ratio, with y1 and the slope
# along the bound, dE/dy1 + dE/dy2 / ratio, as walk and halve call it
proc ::jetra::reduce::along {shape y1 near} {
    variable ratio
    set at [across $shape $y1 [expr {$y1 / $ratio}] {}]
    dict set at y1 $y1
    dict set at slope [expr {[dict get $at g1] + [dict get $at g2] / $ratio}]
    return $at
}

# Walk and bisect in y1 from a start {y1 y2}, and find the best y2 at the
# end. Gives a dict of y1, end (outer's dict there) and steps.
proc ::jetra::reduce::descend {shape values decades start where} {
    variable ratio
    variable grid
    variable width
    lassign $start y1 y2
    set command [list [namespace current]::outer $shape $values $decades $y2 $where]
    set found [walk $command $y1 [expr {log($grid)}] [expr {$ratio * [lindex $values 0]}] [lindex $values end] y1 $where]
    if {[dict get $found kind] ne "bracket"} {
        error [format "%s: the bisection's walk for y1 ends at %.6g of the largest time constant, the end of its range, after %d steps" \
            $where [dict get $found left] [dict get $found steps]]
    }
    set steps [dict get $found steps]
    set found [halve $command $found $width y1 $where]
    set y1 [dict get $found y]
    set end [{*}$command $y1 [dict get $found near]]
    return [dict create y1 $y1 end $end steps [expr {$steps + [dict get $found steps] + [dict get $end steps]}]]
}

# Run the bisection fallback. Both time constants range over a grid from
# the smallest time constant of the response over the widening factor to
# the largest times it, in steps of the grid factor, with y1 >= ratio y2.
# The outer loop walks downhill in y1 from the point of least E on a
# coarse grid of both, and bisects on the derivative of the least E over
# x1 and y2 in log y1. At each of its points the inner loop scans E over a
# window of y2 around a hint from the points before, over the decades and
# at the bound, and walks and bisects in the same way from the least.
# Steps counts every point walked to and every halving, in all loops, and
# each loop is held to the bisection limit.
proc ::jetra::reduce::bisect {shape where} {
    variable ratio
    variable widening
    variable grid
    variable window
    variable width
    set taus [dict get $shape taus]
    set values [ladder [expr {[lindex $taus 0] / $widening}] [expr {[lindex $taus end] * $widening}]]

    # Start from the least E on a coarse grid
    lassign [span $shape] least
    set decades [lmap y2 [decades $values] {if {$y2 >= $least / $widening} {set y2} continue}]
    set start [scan $shape $decades]
    set run [descend $shape $values $decades $start $where]
    set steps [dict get $run steps]

    # Start again from the guess where E at the end has grown from it. A
    # response close to one exponential can have its best fit in a basin at
    # y1 near that time constant, narrower than a grid step and with y2 far
    # below the smallest time constant, which a walk from the grid misses.
    lassign [guess $shape] -> y1 y2
    set end [dict get $run end]
    if {[grows [lindex [sweep $shape $y1 [list $y2]] 0] [dict get $end error]]} {
        set run [descend $shape $values $decades [list $y1 $y2] $where]
        incr steps [dict get $run steps]
        set end [dict get $run end]
    }
    set y1 [dict get $run y1]
    set y2 [dict get $end y2]
    set bound [dict get $end bound]

    # Follow the bound where the end lies off it within the window and is
    # not stationary. Of that bisection's last points where the bound holds
    # E back, take the one of least E where it has not grown from the end's
    # by the growth rule with the rounding floor. Along a valley close to
    # the bound, E is flat to its rounding over a span in y1 where the
    # Hessian off the bound cannot tell a stationary point, and the bound
    # holds E back on one side of the least E along it and not the other.
    if {!$bound && ![dict get $end edge] && $y2 * $grid ** $window >= $y1 / $ratio} {
        set point [list [best $shape $y1 $y2] $y1 $y2]
        set state [evaluate $shape {*}$point]
        if {![exact $state] && ![stationary $state $point 0]} {
            set command [list [namespace current]::along $shape]
            set found [walk $command $y1 $width [expr {$ratio * [lindex $values 0]}] [lindex $values end] y1 $where]
            incr steps [dict get $found steps]
            if {[dict get $found kind] eq "bracket"} {
                set found [halve $command $found $width y1 $where]
                incr steps [dict get $found steps]
                set held ""
                foreach at [dict get $found near] {
                    if {[dict get $at g2] < 0.0 && ($held eq "" || [dict get $at error] < [dict get $held error])} {
                        set held $at
                    }
                }
                if {$held ne "" && ![higher $end $held]} {
                    set y1 [dict get $held y1]
                    set y2 [dict get $held y2]
                    set bound 1
                }
            }
        }
    }
    if {[dict get $end edge]} {
        error [format "%s: the bisection ends after %d steps with y2 held at %.6g of the largest time constant, the end of its range" \
            $where $steps $y2]
    }
    return [dict create point [list [best $shape $y1 $y2] $y1 $y2] bound $bound steps $steps]
}

# Fit x1 (1 - exp(-t/y1)) + x2 (1 - exp(-t/y2)), x1 + x2 = 1, to a waveform
# by least squares over t from 0 to infinity. Gives a dict of waveform, x1,
# y1, x2, y2 (seconds), error and guess_error (E at the result and at the
# guess, seconds), method (newton, bisection, terms where Newton from the
# response's two leading terms stood in for a failed bisection, or exact
# for a single exponential), bound (1 where y1 is held at ratio y2), newton_steps and
# bisection_steps.
proc ::jetra::reduce::fit {waveform where} {
    variable newton_limit
    variable ratio
    set shape [parse $waveform $where]
    set scale [dict get $shape scale]

    # Give a single exponential as its own fit. Every x1 = 1, y1 = tau fit
    # with any y2 has E = 0, so the minimum is not isolated, and Newton and
    # the bisection would fail the minimum test on it.
    if {[dict get $shape single]} {
        set error [expr {[dict get [evaluate $shape 1.0 1.0 [expr {1.0 / $ratio}]] error] * $scale}]
        return [dict create waveform [list [list 1.0 $scale 0] [list 0.0 [expr {$scale / $ratio}] 0]] \
            x1 1.0 y1 $scale x2 0.0 y2 [expr {$scale / $ratio}] error $error guess_error $error \
            method exact bound 0 newton_steps 0 bisection_steps 0]
    }

    # Run Newton from the guess
    set start [guess $shape]
    set first [evaluate $shape {*}$start]
    set run [newton $shape $start]
    set outcome [dict get $run outcome]
    if {$outcome eq "count"} {
        error "$where: Newton reached its count of $newton_limit steps without settling"
    }
    set method newton
    set bound 0
    set bisections 0
    set point [dict get $run point]
    set state [dict get $run state]

    # Fall back where Newton failed or ended at a poor point
    if {$outcome ne "converged" || !([minimum $state 0] || [exact $state])
            || [grows [dict get $first error] [dict get $state error] [slack $first $state]]} {
        set method bisection
        set failure [catch {
            set fallback [bisect $shape $where]
            set point [dict get $fallback point]
            set bound [dict get $fallback bound]
            set bisections [dict get $fallback steps]
            set state [evaluate $shape {*}$point]
            if {![feasible {*}$point]} {
                error [format "%s: the bisection ends outside the feasible region at x1 %.6g, y1 %.6g s, y2 %.6g s after %d steps" \
                    $where [lindex $point 0] [expr {[lindex $point 1] * $scale}] [expr {[lindex $point 2] * $scale}] $bisections]
            }
            if {![exact $state] && (![minimum $state $bound] || ![stationary $state $point $bound])} {
                error [format "%s: the bisection ends at x1 %.6g, y1 %.6g s, y2 %.6g s after %d steps, which is not a minimum" \
                    $where [lindex $point 0] [expr {[lindex $point 1] * $scale}] [expr {[lindex $point 2] * $scale}] $bisections]
            }
            if {[grows [dict get $first error] [dict get $state error] [slack $first $state]]} {
                error [format "%s: the bisection ends after %d steps with E %.6g s, above %.6g s at the guess" \
                    $where $bisections [expr {[dict get $state error] * $scale}] [expr {[dict get $first error] * $scale}]]
            }
        } message]

        # Where the bisection fails, start Newton again from the response's
        # own two leading terms. Two poles a percent or two apart with
        # opposite coefficients near 65, as a source close to the pin's own
        # pole gives, are nearly an exact fit there, while E is flat to its
        # rounding along the valley on which the bisection ends.
        if {$failure} {
            set second [leading_start $shape $first]
            if {$second eq ""} {
                error $message
            }
            set method terms
            set bound 0
            set point [dict get $second point]
            set state [dict get $second state]
        }
    }

    # Give the result in seconds
    lassign $point x1 y1 y2
    set x2 [expr {1.0 - $x1}]
    set y1 [expr {$y1 * $scale}]
    set y2 [expr {$y2 * $scale}]
    return [dict create waveform [list [list $x1 $y1 0] [list $x2 $y2 0]] \
        x1 $x1 y1 $y1 x2 $x2 y2 $y2 \
        error [expr {[dict get $state error] * $scale}] guess_error [expr {[dict get $first error] * $scale}] \
        method $method bound $bound newton_steps [dict get $run steps] bisection_steps $bisections]
}
