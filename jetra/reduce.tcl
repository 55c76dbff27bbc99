# Two-exponential reduction of a waveform

# Settings: the least y1 / y2, the least y2 as a share of the largest time
# constant, the count of Newton steps of one run or descent, the count of
# halvings of one line search, the share of each time constant below which
# Newton takes its last step, the rounding share of the size of E's sums,
# the share of E that a Newton step may add, the share of the norm of u
# below which a term leaves the fallback's grid, the points a decade of
# that grid, the widest y1 as a share of the largest time constant, and
# E below which a fit is exact. Tests change them and set them back.
#
# A floor of 1e-10 moves a crossing above an instant jump by about 1e-10
# of the largest time constant, below 1e-6 of any delay above 1e-4 of it. A fit with E below 1e-13 of the largest time constant leaves
# the waveform within about 3e-7 of the response in the root mean square
# over that time, far below what a crossing shows.
namespace eval ::jetra::reduce {
    variable ratio 1.01
    variable floor 1e-10
    variable newton_limit 50
    variable halving_limit 60
    variable settled 1e-7
    variable rounding 1e-15
    variable growth 1e-9
    variable share 1e-3
    variable grid 4
    variable widest 1e6
    variable negligible 1e-13
}

# Check a waveform term by term, and fail with the first fault found
proc ::jetra::reduce::check {waveform where} {
    if {[catch {llength $waveform} count]} {
        error "$where: the waveform \"$waveform\" is not a list"
    }
    if {$count == 0} {
        error "$where: the waveform has no terms"
    }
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
    }
    error "$where: the waveform \"$waveform\" cannot be read"
}

# Give the index of the coefficient of a rate in a list of {c rate}
# pairs, or -1
proc ::jetra::reduce::same {pairs rate} {
    set index 0
    foreach {c other} $pairs {
        if {$other == $rate} {
            return $index
        }
        incr index 2
    }
    return -1
}

# Read a waveform into the shape that the fit works on. Times are scaled by
# the largest time constant, so the shape's time constants are at most 1.
# The terms of u = f - 1 are merged by rate and power into plain, {c rate}
# pairs of c exp(-rate t), and ramps, pairs of c t exp(-rate t). Step terms
# drop out of u, and so do terms with a zero coefficient. The shape is
# single where the waveform is 1 - exp(-t/tau) with no step.
proc ::jetra::reduce::parse {waveform where} {
    # Read the terms, and check them one by one for the message where any
    # is garbled
    set final 0.0
    set step 0.0
    set scale 0.0
    set kept {}
    if {[catch {
        if {[llength $waveform] == 0} {
            error empty
        }
        foreach term $waveform {
            if {[llength $term] != 3} {
                error short
            }
            lassign $term a tau power
            if {!($tau >= 0.0 && $tau * 0.0 == 0.0 && $a * 0.0 == 0.0) || ($power ne "0" && ($power ne "1" || $tau == 0.0))} {
                error garbled
            }
            if {$power eq "0"} {
                set final [expr {$final + $a}]
            }
            if {$tau == 0.0} {
                set step [expr {$step + abs($a)}]
            } elseif {$a != 0.0} {
                lappend kept $a $tau $power
                set scale [expr {$tau > $scale ? double($tau) : $scale}]
            }
        }
    }]} {
        check $waveform $where
    }
    if {abs($final - 1.0) > 1e-6} {
        error "$where: the final value is $final, not 1"
    }
    if {[llength $kept] == 0} {
        error "$where: the waveform has no time constant to fit"
    }

    # Scale the times and merge the terms of u
    set least 1.0
    set plain {}
    set ramps {}
    foreach {a tau power} $kept {
        set rate [expr {$scale / $tau}]
        if {1.0 / $rate < $least} {
            set least [expr {1.0 / $rate}]
        }
        if {$power eq "0"} {
            set index [same $plain $rate]
            if {$index >= 0} {
                lset plain $index [expr {[lindex $plain $index] - $a}]
            } else {
                lappend plain [expr {-$a}] $rate
            }
        } else {
            set index [same $ramps $rate]
            if {$index >= 0} {
                lset ramps $index [expr {[lindex $ramps $index] + $a * $rate}]
            } else {
                lappend ramps [expr {$a * $rate}] $rate
            }
        }
    }
    set ramped [llength $ramps]
    if {[lsearch -exact -real $plain 0.0] >= 0 || [lsearch -exact -real $ramps 0.0] >= 0} {
        set plain [concat {*}[lmap {c rate} $plain {expr {$c == 0.0 ? [continue] : [list $c $rate]}}]]
        set ramps [concat {*}[lmap {c rate} $ramps {expr {$c == 0.0 ? [continue] : [list $c $rate]}}]]
    }

    # Integrate u squared, each pair of terms once
    set self 0.0
    set count [llength $plain]
    for {set i 0} {$i < $count} {incr i 2} {
        set c [lindex $plain $i]
        set r [lindex $plain $i+1]
        set self [expr {$self + $c * $c / (2.0 * $r)}]
        for {set j [expr {$i + 2}]} {$j < $count} {incr j 2} {
            set self [expr {$self + 2.0 * $c * [lindex $plain $j] / ($r + [lindex $plain $j+1])}]
        }
        foreach {d s} $ramps {
            set self [expr {$self + 2.0 * $c * $d / (($r + $s) * ($r + $s))}]
        }
    }
    foreach {c r} $ramps {
        foreach {d s} $ramps {
            set self [expr {$self + 2.0 * $c * $d / (($r + $s) * ($r + $s) * ($r + $s))}]
        }
    }

    # Tell a single exponential
    set single [expr {$step == 0.0 && !$ramped && $least == 1.0}]
    return [dict create scale $scale plain $plain ramps $ramps least $least self $self single $single]
}

# Give the sums over the terms that E needs at the rates b1 = 1/y1 and
# b2 = 1/y2, as a list of V = U(b2), its size and D. With w = exp(-b1 t) -
# exp(-b2 t) and h = u + exp(-b2 t), f - g = h + x1 w, so E = P + 2 x1 Q +
# x1^2 R with P the integral of h^2, Q of h w and R of w^2. P = self + 2 V
# + 1 / (2 b2), and Q = (b2 - b1) D with D free of the difference that
# would lose digits where y1 and y2 lie close.
proc ::jetra::reduce::sums {shape b1 b2} {
    set v 0.0
    set size 0.0
    set d [expr {0.5 / ($b2 * ($b1 + $b2))}]
    foreach {c r} [dict get $shape plain] {
        set part [expr {$c / ($r + $b2)}]
        set v [expr {$v + $part}]
        set size [expr {$size + abs($part)}]
        set d [expr {$d + $part / ($r + $b1)}]
    }
    foreach {c r} [dict get $shape ramps] {
        set p [expr {1.0 / ($r + $b1)}]
        set q [expr {1.0 / ($r + $b2)}]
        set part [expr {$c * $q * $q}]
        set v [expr {$v + $part}]
        set size [expr {$size + abs($part)}]
        set d [expr {$d + $c * $p * $q * ($p + $q)}]
    }
    return [list $v $size $d]
}

# Give E at the best x1 = -Q / R at a = ln y1 and z = ln y2, where E = P
# - 2 K D^2 with K = b1 b2 (b1 + b2), as a list of E, its size and x1.
# The size bounds the rounding of a difference of two values of E.
proc ::jetra::reduce::value {shape a z} {
    set b1 [expr {exp(-$a)}]
    set b2 [expr {exp(-$z)}]
    lassign [sums $shape $b1 $b2] v size d
    set k [expr {$b1 * $b2 * ($b1 + $b2)}]
    set g [expr {$k * $d * $d}]
    return [list [expr {[dict get $shape self] + 2.0 * $v + 0.5 / $b2 - 2.0 * $g}] \
        [expr {2.0 * $size + 0.5 / $b2 + 6.0 * $g}] [expr {2.0 * $k * $d / ($b1 - $b2)}]]
}

# Give the sums over the terms that state needs, V and its first two
# derivatives in b2, the size of V's terms, and D with its first and
# second derivatives in b1 and b2
proc ::jetra::reduce::terms {shape b1 b2} {
    lassign {0.0 0.0 0.0 0.0 0.0 0.0 0.0 0.0 0.0 0.0} v size v2 v22 d d1 d2 d11 d12 d22
    foreach {c r} [dict get $shape plain] {
        set p [expr {1.0 / ($r + $b1)}]
        set q [expr {1.0 / ($r + $b2)}]
        set cq [expr {$c * $q}]
        set cpq [expr {$cq * $p}]
        set v [expr {$v + $cq}]
        set size [expr {$size + abs($cq)}]
        set v2 [expr {$v2 - $cq * $q}]
        set v22 [expr {$v22 + 2.0 * $cq * $q * $q}]
        set d [expr {$d + $cpq}]
        set d1 [expr {$d1 - $cpq * $p}]
        set d2 [expr {$d2 - $cpq * $q}]
        set d11 [expr {$d11 + 2.0 * $cpq * $p * $p}]
        set d12 [expr {$d12 + $cpq * $p * $q}]
        set d22 [expr {$d22 + 2.0 * $cpq * $q * $q}]
    }
    foreach {c r} [dict get $shape ramps] {
        set p [expr {1.0 / ($r + $b1)}]
        set q [expr {1.0 / ($r + $b2)}]
        set cq [expr {$c * $q * $q}]
        set cpq [expr {$c * $p * $q}]
        set v [expr {$v + $cq}]
        set size [expr {$size + abs($cq)}]
        set v2 [expr {$v2 - 2.0 * $cq * $q}]
        set v22 [expr {$v22 + 6.0 * $cq * $q * $q}]
        set d [expr {$d + $cpq * ($p + $q)}]
        set d1 [expr {$d1 - $cpq * $p * ($q + 2.0 * $p)}]
        set d2 [expr {$d2 - $cpq * $q * ($p + 2.0 * $q)}]
        set d11 [expr {$d11 + $cpq * $p * $p * (2.0 * $q + 6.0 * $p)}]
        set d12 [expr {$d12 + 2.0 * $cpq * $p * $q * ($p + $q)}]
        set d22 [expr {$d22 + $cpq * $q * $q * (2.0 * $p + 6.0 * $q)}]
    }
    return [list $v $size $v2 $v22 $d $d1 $d2 $d11 $d12 $d22]
}

# Give E at the best x1 with its gradient and Hessian in a = ln y1 and
# z = ln y2, as a list of E, dE/da, dE/dz, the three second derivatives
# (aa, az, zz), x1 and the size. By the envelope theorem the derivatives
# at the best x1 are those of E = P - 2 K D^2 in the rates.
proc ::jetra::reduce::state {shape a z} {
    set b1 [expr {exp(-$a)}]
    set b2 [expr {exp(-$z)}]
    set plain [dict get $shape plain]
    set ramps [dict get $shape ramps]

    # Sum four or three plain terms written out, which the many calls of
    # Newton's steps repay
    if {[llength $ramps] == 0 && [llength $plain] in {6 8}} {
        lassign $plain c1 r1 c2 r2 c3 r3 c4 r4
        if {[llength $plain] == 6} {
            set c4 0.0
            set r4 1.0
        }
        set p1 [expr {1.0 / ($r1 + $b1)}]
        set p2 [expr {1.0 / ($r2 + $b1)}]
        set p3 [expr {1.0 / ($r3 + $b1)}]
        set p4 [expr {1.0 / ($r4 + $b1)}]
        set q1 [expr {1.0 / ($r1 + $b2)}]
        set q2 [expr {1.0 / ($r2 + $b2)}]
        set q3 [expr {1.0 / ($r3 + $b2)}]
        set q4 [expr {1.0 / ($r4 + $b2)}]
        set e1 [expr {$c1 * $q1}]
        set e2 [expr {$c2 * $q2}]
        set e3 [expr {$c3 * $q3}]
        set e4 [expr {$c4 * $q4}]
        set f1 [expr {$e1 * $p1}]
        set f2 [expr {$e2 * $p2}]
        set f3 [expr {$e3 * $p3}]
        set f4 [expr {$e4 * $p4}]
        set v [expr {$e1 + $e2 + $e3 + $e4}]
        set size [expr {abs($e1) + abs($e2) + abs($e3) + abs($e4)}]
        set v2 [expr {-($e1 * $q1 + $e2 * $q2 + $e3 * $q3 + $e4 * $q4)}]
        set v22 [expr {2.0 * ($e1 * $q1 * $q1 + $e2 * $q2 * $q2 + $e3 * $q3 * $q3 + $e4 * $q4 * $q4)}]
        set d [expr {$f1 + $f2 + $f3 + $f4}]
        set d1 [expr {-($f1 * $p1 + $f2 * $p2 + $f3 * $p3 + $f4 * $p4)}]
        set d2 [expr {-($f1 * $q1 + $f2 * $q2 + $f3 * $q3 + $f4 * $q4)}]
        set d11 [expr {2.0 * ($f1 * $p1 * $p1 + $f2 * $p2 * $p2 + $f3 * $p3 * $p3 + $f4 * $p4 * $p4)}]
        set d12 [expr {$f1 * $p1 * $q1 + $f2 * $p2 * $q2 + $f3 * $p3 * $q3 + $f4 * $p4 * $q4}]
        set d22 [expr {2.0 * ($f1 * $q1 * $q1 + $f2 * $q2 * $q2 + $f3 * $q3 * $q3 + $f4 * $q4 * $q4)}]
    } else {
        lassign [terms $shape $b1 $b2] v size v2 v22 d d1 d2 d11 d12 d22
    }

    # Add 1 / (2 m) with m = b2 (b1 + b2) to D
    set s [expr {$b1 + $b2}]
    set m [expr {$b2 * $s}]
    set m2 [expr {$b1 + 2.0 * $b2}]
    set mm [expr {$m * $m}]
    set mmm [expr {$mm * $m}]
    set d [expr {$d + 0.5 / $m}]
    set d1 [expr {$d1 - 0.5 * $b2 / $mm}]
    set d2 [expr {$d2 - 0.5 * $m2 / $mm}]
    set d11 [expr {$d11 + $b2 * $b2 / $mmm}]
    set d12 [expr {$d12 + $b2 * $m2 / $mmm - 0.5 / $mm}]
    set d22 [expr {$d22 + $m2 * $m2 / $mmm - 1.0 / $mm}]

    # Differentiate G = K D^2 in the rates
    set k [expr {$b1 * $b2 * $s}]
    set k1 [expr {$b2 * (2.0 * $b1 + $b2)}]
    set k2 [expr {$b1 * ($b1 + 2.0 * $b2)}]
    set dd [expr {$d * $d}]
    set kd [expr {2.0 * $k * $d}]
    set g [expr {$k * $dd}]
    set g1 [expr {$k1 * $dd + $kd * $d1}]
    set g2 [expr {$k2 * $dd + $kd * $d2}]
    set g11 [expr {2.0 * $b2 * $dd + 4.0 * $k1 * $d * $d1 + 2.0 * $k * $d1 * $d1 + $kd * $d11}]
    set g12 [expr {2.0 * $s * $dd + 2.0 * $d * ($k1 * $d2 + $k2 * $d1) + 2.0 * $k * $d1 * $d2 + $kd * $d12}]
    set g22 [expr {2.0 * $b1 * $dd + 4.0 * $k2 * $d * $d2 + 2.0 * $k * $d2 * $d2 + $kd * $d22}]

    # Change the rates to logarithms of time constants, d/da = -b1 d/db1
    set e1 [expr {-2.0 * $g1}]
    set e2 [expr {2.0 * $v2 - 0.5 / ($b2 * $b2) - 2.0 * $g2}]
    return [list [expr {[dict get $shape self] + 2.0 * $v + 0.5 / $b2 - 2.0 * $g}] \
        [expr {-$b1 * $e1}] [expr {-$b2 * $e2}] \
        [expr {-2.0 * $b1 * $b1 * $g11 + $b1 * $e1}] \
        [expr {-2.0 * $b1 * $b2 * $g12}] \
        [expr {$b2 * $b2 * (2.0 * $v22 + 1.0 / ($b2 * $b2 * $b2) - 2.0 * $g22) + $b2 * $e2}] \
        [expr {$kd / ($b1 - $b2)}] \
        [expr {2.0 * $size + 0.5 / $b2 + 6.0 * $g}]]
}

# Give E of a two-exponential fit x1, y1, y2 (seconds) to a waveform, in
# seconds, at any x1
proc ::jetra::reduce::misfit {waveform x1 y1 y2 where} {
    set shape [parse $waveform $where]
    set scale [dict get $shape scale]
    set b1 [expr {$scale / $y1}]
    set b2 [expr {$scale / $y2}]
    lassign [sums $shape $b1 $b2] v -> d
    set p [expr {[dict get $shape self] + 2.0 * $v + 0.5 / $b2}]
    set q [expr {($b2 - $b1) * $d}]
    set r [expr {($b1 - $b2) * ($b1 - $b2) / (2.0 * $b1 * $b2 * ($b1 + $b2))}]
    return [expr {($p + 2.0 * $x1 * $q + $x1 * $x1 * $r) * $scale}]
}

# Give the thesis's initial guess {a z}: y1 the largest and y2 the
# smallest time constant of the response. Where they lie within the ratio
# of each other, the guess is put on the bound, centred on their geometric
# mean, and a guess below the floor is raised to it.
proc ::jetra::reduce::guess {shape} {
    variable ratio
    variable floor
    set y1 1.0
    set y2 [dict get $shape least]
    if {$y1 < $ratio * $y2} {
        set centre [expr {sqrt($y1 * $y2)}]
        set y1 [expr {$centre * sqrt($ratio)}]
        set y2 [expr {$y1 / $ratio}]
    }
    return [list [expr {log($y1)}] [expr {log($y2 > $floor ? $y2 : $floor)}]]
}

# Give the response's two leading terms as a start {a z}: the two time
# constants of power 0 that carry the most area, |c| times the time
# constant. Gives the empty list where fewer than two remain or they lie
# within the ratio of each other.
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
    lassign [lsort -real -decreasing [list [lindex $weighted 0 1] [lindex $weighted 1 1]]] y1 y2
    if {$y1 < $ratio * $y2} {
        return {}
    }
    return [list [expr {log($y1)}] [expr {log($y2)}]]
}

# Give the Newton direction in the free unknowns, as {da dz newton}, with
# newton 1 where the Hessian there is positive definite and the step is
# Newton's own. Elsewhere each curvature is taken by its size, so that the
# direction still leads downhill. On the bound a and z move together, and
# on the floor only a moves.
proc ::jetra::reduce::direction {state bound held} {
    lassign $state -> ea ez eaa eaz ezz
    if {$bound && $held} {
        return {0.0 0.0 1}
    }
    if {$bound || $held} {
        set g [expr {$bound ? $ea + $ez : $ea}]
        set h [expr {$bound ? $eaa + 2.0 * $eaz + $ezz : $eaa}]
        if {$h > 0.0} {
            set step [expr {-$g / $h}]
            set newton 1
        } else {
            set step [expr {$h < 0.0 ? $g / $h : ($g > 0.0 ? -1.0 : 1.0)}]
            set newton 0
        }
        return [list $step [expr {$bound ? $step : 0.0}] $newton]
    }
    set determinant [expr {$eaa * $ezz - $eaz * $eaz}]
    if {$eaa > 0.0 && $determinant > 0.0} {
        return [list [expr {-($ezz * $ea - $eaz * $ez) / $determinant}] [expr {-($eaa * $ez - $eaz * $ea) / $determinant}] 1]
    }

    # Take each eigenvalue by its size
    set mean [expr {0.5 * ($eaa + $ezz)}]
    set radius [expr {hypot(0.5 * ($eaa - $ezz), $eaz)}]
    set high [expr {$mean + $radius}]
    set low [expr {$mean - $radius}]
    set least [expr {1e-12 * max(abs($high), abs($low))}]
    if {$least == 0.0} {
        return [list [expr {$ea > 0.0 ? -1.0 : 1.0}] [expr {$ez > 0.0 ? -1.0 : 1.0}] 0]
    }
    if {abs($eaz) > 0.0} {
        set u [list [expr {$high - $ezz}] $eaz]
    } else {
        set u [expr {$eaa >= $ezz ? {1.0 0.0} : {0.0 1.0}}]
    }
    set length [expr {hypot([lindex $u 0], [lindex $u 1])}]
    lassign [list [expr {[lindex $u 0] / $length}] [expr {[lindex $u 1] / $length}]] ua uz
    set along [expr {($ua * $ea + $uz * $ez) / max(abs($high), $least)}]
    set across [expr {(-$uz * $ea + $ua * $ez) / max(abs($low), $least)}]
    return [list [expr {-($ua * $along - $uz * $across)}] [expr {-($uz * $along + $ua * $across)}] 0]
}

# Tell whether a state is a minimum in the free unknowns: the Hessian
# there is positive definite, or positive semidefinite within a slack, the
# rounding of E. A response that is one exponential but for terms of 1e-6
# has E flat to its rounding in y2, and its minimum is no less a minimum.
proc ::jetra::reduce::curved {state bound held {slack 0.0}} {
    lassign $state -> -> -> eaa eaz ezz
    if {$bound && $held} {
        return 1
    }
    if {$bound} {
        return [expr {$eaa + 2.0 * $eaz + $ezz > -$slack}]
    }
    if {$held} {
        return [expr {$eaa > -$slack}]
    }
    if {$slack == 0.0} {
        return [expr {$eaa > 0.0 && $eaa * $ezz - $eaz * $eaz > 0.0}]
    }
    return [expr {$eaa > -$slack && $ezz > -$slack && $eaa * $ezz - $eaz * $eaz > -$slack * (abs($eaa) + abs($ezz))}]
}

# Give the constraint to release at a point stationary in its free
# unknowns, bound or floor, or the empty list where each one that holds
# also holds E back. The bound's multiplier is dE/da, the floor's dE/dz,
# and at the corner the floor's is dE/da + dE/dz.
proc ::jetra::reduce::release {state bound held} {
    lassign $state -> ea ez
    if {$bound && $held} {
        set floor_multiplier [expr {$ea + $ez}]
        if {$ea < 0.0 && $ea <= $floor_multiplier} {
            return bound
        }
        if {$floor_multiplier < 0.0} {
            return floor
        }
        return {}
    }
    if {$bound && $ea < 0.0} {
        return bound
    }
    if {$held && $ez < 0.0} {
        return floor
    }
    return {}
}

# Run Newton-Raphson in the two time constants y1 and y2 from a start {a
# z}, with x1 at its best at every step. It fails where a step leaves the
# region or makes E grow by more than the growth share and the rounding of
# its sums. It has converged after a last step within the settled share of
# each time constant, which leaves each within about the square of that
# share of the minimum, or where its predicted decrease of E is within that
# rounding and its steps no longer halve. E and x1 after the last step come
# from value, with the derivatives from before it. Gives a dict of outcome
# (converged, left, grew, singular or count), a, z, bound and held (0),
# state, steps and errors (E at the start and after each step taken).
proc ::jetra::reduce::newton {shape start} {
    variable ratio
    variable floor
    variable widest
    variable newton_limit
    variable settled
    variable rounding
    variable growth
    set gap [expr {log($ratio)}]
    set low [expr {log($floor)}]
    set ceiling [expr {log($widest)}]
    lassign $start a z
    set state [state $shape $a $z]
    set errors [list [lindex $state 0]]
    set steps 0
    set previous Inf
    while 1 {
        lassign $state e ea ez eaa eaz ezz -> size
        set slack [expr {$rounding * $size}]

        # Solve for the step in y1 and y2
        set y1 [expr {exp($a)}]
        set y2 [expr {exp($z)}]
        set g1 [expr {$ea / $y1}]
        set g2 [expr {$ez / $y2}]
        set h11 [expr {($eaa - $ea) / ($y1 * $y1)}]
        set h12 [expr {$eaz / ($y1 * $y2)}]
        set h22 [expr {($ezz - $ez) / ($y2 * $y2)}]
        set determinant [expr {$h11 * $h22 - $h12 * $h12}]
        set outcome ""
        if {$determinant == 0.0} {
            set outcome singular
        } else {
            set d1 [expr {-($h22 * $g1 - $h12 * $g2) / $determinant}]
            set d2 [expr {-($h11 * $g2 - $h12 * $g1) / $determinant}]
            set length [expr {abs($d1) / $y1 > abs($d2) / $y2 ? abs($d1) / $y1 : abs($d2) / $y2}]
            set curved [expr {$h11 > 0.0 && $determinant > 0.0}]
            if {abs(0.5 * ($g1 * $d1 + $g2 * $d2)) <= $slack && !($curved && $length > $settled && $length < 0.5 * $previous)} {
                set outcome converged
            } elseif {$length <= $settled && $curved} {
                set last_a [expr {log($y1 + $d1)}]
                set last_z [expr {log($y2 + $d2)}]
                if {$last_z >= $low && $last_a - $last_z >= $gap} {
                    lassign [value $shape $last_a $last_z] last last_size x
                    if {$last <= $e + $slack} {
                        set a $last_a
                        set z $last_z
                        set state [list $last $ea $ez $eaa $eaz $ezz $x $last_size]
                    }
                }
                set outcome converged
            } elseif {$steps >= $newton_limit} {
                set outcome count
            }
        }
        if {$outcome ne ""} {
            return [dict create outcome $outcome a $a z $z bound 0 held 0 state $state steps $steps errors $errors]
        }

        # Take the step where it stays in the region and E does not grow
        incr steps
        set previous $length
        if {$y1 + $d1 <= 0.0 || $y2 + $d2 <= 0.0} {
            return [dict create outcome left a $a z $z bound 0 held 0 state $state steps $steps errors $errors]
        }
        set next_a [expr {log($y1 + $d1)}]
        set next_z [expr {log($y2 + $d2)}]
        if {$next_z < $low || $next_a - $next_z < $gap * (1.0 - 1e-12) || $next_a > $ceiling} {
            return [dict create outcome left a $a z $z bound 0 held 0 state $state steps $steps errors $errors]
        }
        set next [state $shape $next_a $next_z]
        set larger [expr {$size > [lindex $next end] ? $size : [lindex $next end]}]
        if {[grows $e [lindex $next 0] [expr {$rounding * $larger}]]} {
            return [dict create outcome grew a $a z $z bound 0 held 0 state $state steps $steps errors $errors]
        }
        set a $next_a
        set z $next_z
        set state $next
        lappend errors [lindex $next 0]
    }
}

# Descend from a start {a z} by projected Newton with a line search, on
# the region y1 >= ratio y2 and y2 >= floor, to a point where the free
# unknowns are stationary and each constraint that holds holds E back. A
# point within the snap of a constraint is put on it. known holds {a z E}
# of minima already found, and a descent that comes within the join of one
# of them with E not below it ends there. Gives a dict of outcome
# (converged, stalled where no step along the direction lowers E, joined,
# or count), a, z, bound and held (1 where y1 = ratio y2 and where y2 is
# at the floor), state, steps and halvings (the most of one line search).
proc ::jetra::reduce::descend {shape start {known {}}} {
    variable ratio
    variable floor
    variable newton_limit
    variable halving_limit
    variable settled
    variable rounding
    set gap [expr {log($ratio)}]
    set low [expr {log($floor)}]
    set reach [expr {log(10.0)}]
    set snap 1e-9
    set join 1e-2
    lassign $start a z
    set z [expr {$z > $low ? $z : $low}]
    set a [expr {$a > $z + $gap ? $a : $z + $gap}]
    set bound 0
    set held 0
    set state ""
    set released ""
    set steps 0
    set halvings 0
    set previous Inf
    while 1 {
        # Put the point on each constraint it lies at, but one just released
        if {!$held && $released ne "floor" && $z - $low <= $snap} {
            set held 1
            set z $low
            set a [expr {$a > $z + $gap ? $a : $z + $gap}]
            set state ""
        }
        if {!$bound && $released ne "bound" && $a - $z - $gap <= $snap} {
            set bound 1
            set a [expr {$z + $gap}]
            set state ""
        }
        if {[llength $state] == 0} {
            set state [state $shape $a $z]
        }
        set result [dict create a $a z $z bound $bound held $held state $state steps $steps halvings $halvings]
        lassign $state e ea ez
        set slack [expr {$rounding * [lindex $state end]}]
        lassign [direction $state $bound $held] da dz newton
        set slope [expr {$ea * $da + $ez * $dz}]

        # Stop where the free unknowns have settled, taking the last
        # Newton step as Newton does, and release a constraint that does
        # not hold E back
        set length [expr {abs($da) > abs($dz) ? abs($da) : abs($dz)}]
        if {($newton && $length <= $settled) || (-0.5 * $slope <= $slack && !($newton && $length < 0.5 * $previous))} {
            set last_a [expr {$a + $da}]
            set last_z [expr {$z + $dz}]
            if {$newton && $length <= $settled && $last_z >= $low && $last_a - $last_z >= $gap} {
                lassign [value $shape $last_a $last_z] last last_size x
                if {$last <= $e + $slack} {
                    set a $last_a
                    set z $last_z
                    set state [lreplace $state 0 0 $last]
                    set state [lreplace $state end-1 end $x $last_size]
                    dict set result a $a
                    dict set result z $z
                    dict set result state $state
                }
            }
            set free [release $state $bound $held]
            if {$free eq "" || $free eq $released} {
                return [dict set result outcome converged]
            }
            set released $free
            if {$free eq "bound"} {
                set bound 0
            } else {
                set held 0
            }
            set state ""
            continue
        }
        if {$steps >= $newton_limit} {
            return [dict set result outcome count]
        }
        incr steps
        set previous $length

        # Find the longest step that stays in the region, at most a decade
        # in each time constant
        set longest [expr {$length > $reach ? $reach / $length : 1.0}]
        set hits ""
        if {!$bound && $da - $dz < 0.0} {
            set limit [expr {($a - $z - $gap) / ($dz - $da)}]
            if {$limit < $longest} {
                set longest $limit
                set hits bound
            }
        }
        if {!$held && $dz < 0.0} {
            set limit [expr {($z - $low) / -$dz}]
            if {$limit < $longest} {
                set longest $limit
                set hits floor
            }
        }

        # Hold a released constraint again where the direction leads out
        # of the region at once
        if {$hits ne "" && $hits eq $released && $longest * $length <= $snap} {
            dict set result [expr {$hits eq "bound" ? "bound" : "held"}] 1
            return [dict set result outcome converged]
        }

        # Halve the step until E falls by a share of its slope, within the
        # rounding of its sums. The whole step, which Newton takes near its
        # end, is evaluated in full at once, so that its state serves the
        # next step, but for a descent that may join a known minimum.
        set t $longest
        set moved 0
        for {set halving 0} {$halving < $halving_limit} {incr halving} {
            set next_z [expr {$hits eq "floor" && $t == $longest ? $low : $z + $t * $dz}]
            set next_a [expr {$hits eq "bound" && $t == $longest ? $next_z + $gap : $a + $t * $da}]
            if {$halving == 0 && ![near $known $next_a $next_z [expr {10.0 * $join}]]} {
                set trial [state $shape $next_a $next_z]
                set next [lindex $trial 0]
            } else {
                set trial ""
                lassign [value $shape $next_a $next_z] next
            }
            if {$next <= $e + 1e-4 * $t * $slope + $slack} {
                set moved 1
                break
            }
            set t [expr {0.5 * $t}]
        }
        if {!$moved} {
            return [dict set result outcome stalled]
        }
        if {$halving > $halvings} {
            set halvings $halving
        }
        set a $next_a
        set z $next_z
        set state $trial
        set released ""

        # Stop where the descent has come within the join of a minimum
        # already found, with E not below it, since it ends there too
        foreach {ka kz ke} $known {
            if {abs($a - $ka) <= $join && abs($z - $kz) <= $join && $next >= $ke - $slack} {
                return [dict create a $a z $z bound $bound held $held state [list $next] steps $steps halvings $halvings outcome joined]
            }
        }
    }
}

# Tell whether a point lies within a distance of a minimum already found,
# in both logarithms of the time constants
proc ::jetra::reduce::near {known a z distance} {
    foreach {ka kz ke} $known {
        if {abs($a - $ka) <= $distance && abs($z - $kz) <= $distance} {
            return 1
        }
    }
    return 0
}

# Tell whether a descent's end is a minimum: E at the rounding of its
# sums, or the Hessian in the free unknowns positive definite
proc ::jetra::reduce::accepted {run} {
    variable rounding
    variable negligible
    set state [dict get $run state]
    set exact [expr {[lindex $state 0] <= $rounding * [lindex $state end] || [lindex $state 0] <= $negligible}]
    switch [dict get $run outcome] {
        converged {
            return [expr {$exact || [curved $state [dict get $run bound] [dict get $run held] [expr {$rounding * [lindex $state end]}]]}]
        }
        stalled {
            return $exact
        }
    }
    return 0
}

# Tell whether E grows from old to new by more than the growth share of
# itself plus a rounding floor. Rounding near convergence raises E by about
# an ulp, which the share lets through, and an E down at the rounding of
# its sums needs the floor.
proc ::jetra::reduce::grows {old new floor} {
    variable growth
    return [expr {$new - $old > $growth * abs($old) + $floor}]
}

# Tell whether E at the first state lies below E at the second by the
# growth rule with the rounding of their sums, so that two ends in one
# minimum, which differ by rounding, keep the first found
proc ::jetra::reduce::lower {first second} {
    variable rounding
    set larger [expr {[lindex $first end] > [lindex $second end] ? [lindex $first end] : [lindex $second end]}]
    return [grows [lindex $first 0] [lindex $second 0] [expr {$rounding * $larger}]]
}

# Give the least and the greatest time constant of the terms that matter
# to E. A term matters where its norm, the root of the integral of its
# square, is at least the share of the norm of u. A smaller term moves E
# by at most twice its norm times the root of E, while a stub term with a
# negligible coefficient can widen the range by decades.
proc ::jetra::reduce::span {shape} {
    variable share
    set least [expr {$share * $share * [dict get $shape self]}]
    set taus {}
    foreach {c r} [dict get $shape plain] {
        if {$c * $c / (2.0 * $r) >= $least} {
            lappend taus [expr {1.0 / $r}]
        }
    }
    foreach {c r} [dict get $shape ramps] {
        if {$c * $c / (4.0 * $r * $r * $r) >= $least} {
            lappend taus [expr {1.0 / $r}]
        }
    }
    return [list [tcl::mathfunc::min {*}$taus] [tcl::mathfunc::max {*}$taus]]
}

# Give the fallback's grid starts {a z}: the points of least E on a grid
# of both time constants from a tenth of the span of the terms that matter
# to ten times it, at the grid's points a decade, one off the constraints,
# one on the bound and one on the floor
proc ::jetra::reduce::starts {shape} {
    variable ratio
    variable floor
    variable grid
    lassign [span $shape] least greatest
    set bottom [expr {log($least / 10.0 > $floor ? $least / 10.0 : $floor)}]
    set top [expr {log(10.0 * $greatest)}]
    set step [expr {log(10.0) / $grid}]
    set gap [expr {log($ratio)}]
    set low [expr {log($floor)}]

    # Scan the grid, the bound and the floor
    set best [dict create]
    for {set a $bottom} {$a <= $top + 1e-9} {set a [expr {$a + $step}]} {
        set points [list [list bound [expr {$a - $gap}]] [list floor $low]]
        for {set z $bottom} {$z < $a - $gap} {set z [expr {$z + $step}]} {
            lappend points [list inside $z]
        }
        foreach point $points {
            lassign $point kind z
            if {$z < $low || $a - $z < $gap * (1.0 - 1e-12)} {
                continue
            }
            set e [lindex [value $shape $a $z] 0]
            if {![dict exists $best $kind] || $e < [lindex [dict get $best $kind] 0]} {
                dict set best $kind [list $e $a $z]
            }
        }
    }
    set starts {}
    foreach kind {inside bound floor} {
        if {[dict exists $best $kind]} {
            lappend starts [lrange [dict get $best $kind] 1 2]
        }
    }
    return $starts
}

# Fit x1 (1 - exp(-t/y1)) + x2 (1 - exp(-t/y2)), x1 + x2 = 1, to a waveform
# by least squares over t from 0 to infinity, with y1 >= ratio y2 and y2
# at or above the floor. Newton runs from the thesis's guess with x1 taken
# at its best at every step, and a descent from the response's leading
# terms stands beside it. Of the ends that are minima, the least E is
# taken. Gives a dict of waveform, x1, y1, x2, y2 (seconds), error and
# guess_error (E at the result and at the guess, seconds), method (newton,
# leading, fallback, or exact for a single exponential), bound (1 where
# y1 = ratio y2), floor (1 where y2 is at the floor), newton_steps and
# fallback_steps.
proc ::jetra::reduce::fit {waveform where} {
    variable ratio
    set shape [parse $waveform $where]
    set scale [dict get $shape scale]

    # Give a single exponential as its own fit. Every x1 = 1, y1 = tau fit
    # with any y2 has E = 0, so the minimum is not isolated.
    if {[dict get $shape single]} {
        set y2 [expr {1.0 / $ratio}]
        set error [expr {[lindex [value $shape 0.0 [expr {-log($ratio)}]] 0] * $scale}]
        return [dict create waveform [list [list 1.0 $scale 0] [list 0.0 [expr {$scale * $y2}] 0]] \
            x1 1.0 y1 $scale x2 0.0 y2 [expr {$scale * $y2}] error $error guess_error $error \
            method exact bound 0 floor 0 newton_steps 0 fallback_steps 0]
    }

    # Run Newton from the guess, and descend from the leading terms
    set start [guess $shape]
    set guess_error [lindex [value $shape {*}$start] 0]
    set run [newton $shape $start]
    set newton [dict get $run steps]
    set fallback 0
    set found ""
    set method ""
    if {[accepted $run]} {
        set found $run
        set method newton
    }
    set tries {}
    set leading [leading $shape]
    if {[llength $leading]} {
        lappend tries $leading
    }

    # Descend also from the guess and from the bound above it where Newton
    # from the guess failed. Descend from the grid's least points where
    # none of those ends at a minimum or the least E found is held by the
    # bound or the floor. A minimum held by a constraint tells of no
    # interior minimum near it, which may lie elsewhere.
    if {[llength $found] == 0} {
        lappend tries $start [list [lindex $start 0] [expr {[lindex $start 0] - log($ratio)}]]
    }
    foreach group [list $tries grid] {
        if {$group eq "grid"} {
            if {[llength $found] && ![dict get $found bound] && ![dict get $found held]} {
                break
            }
            set group [starts $shape]
        }
        foreach point $group {
            set known [expr {[llength $found] == 0 ? {} : [list [dict get $found a] [dict get $found z] [lindex [dict get $found state] 0]]}]
            set other [descend $shape $point $known]
            incr fallback [dict get $other steps]
            if {[accepted $other] && ([llength $found] == 0 || [lower [dict get $other state] [dict get $found state]])} {
                set found $other
                set method [expr {$point eq $leading ? "leading" : "fallback"}]
            }
        }
    }
    if {[llength $found] == 0} {
        lassign [dict get $run state] e -> -> -> -> -> x
        error [format "%s: no fit ends at a minimum, and Newton from the guess ends %s after %d steps at x1 %.6g, y1 %.6g s, y2 %.6g s with E %.6g s" \
            $where [dict get $run outcome] [dict get $run steps] $x [expr {exp([dict get $run a]) * $scale}] \
            [expr {exp([dict get $run z]) * $scale}] [expr {$e * $scale}]]
    }
    set run $found

    # Give the result in seconds
    lassign [dict get $run state] e -> -> -> -> -> x1
    set x2 [expr {1.0 - $x1}]
    set y1 [expr {exp([dict get $run a]) * $scale}]
    set y2 [expr {exp([dict get $run z]) * $scale}]
    if {[dict get $run bound]} {
        set y1 [expr {$y2 * $ratio}]
    }
    return [dict create waveform [list [list $x1 $y1 0] [list $x2 $y2 0]] \
        x1 $x1 y1 $y1 x2 $x2 y2 $y2 \
        error [expr {$e * $scale}] guess_error [expr {$guess_error * $scale}] \
        method $method bound [dict get $run bound] floor [dict get $run held] \
        newton_steps $newton fallback_steps $fallback]
}
