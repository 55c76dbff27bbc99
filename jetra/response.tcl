# Responses of RC segments to exponential inputs

namespace eval ::jetra::response {
    variable closeness 1e-5
    variable balance 1e-6
}

# Tell whether a value is a finite number
proc ::jetra::response::finite {value} {
    return [expr {[string is double -strict $value] && ![catch {expr {$value * 0.0 == 0.0}} ok] && $ok}]
}

# Check one element of a network and give it as a double. sign is positive
# for an element that must be above zero, or zero for one that may be zero.
proc ::jetra::response::element {value name unit sign where} {
    if {![finite $value]} {
        error "$where: $name is '$value', not a number"
    }
    if {$sign eq "positive" && $value <= 0.0} {
        error "$where: $name is $value $unit, not above zero"
    }
    if {$value < 0.0} {
        error "$where: $name is $value $unit, below zero"
    }
    return [expr {double($value)}]
}

# Check an input waveform and give it as a list of {coefficient tau} pairs
proc ::jetra::response::input {waveform where} {
    variable balance
    if {[catch {llength $waveform} count] || $count == 0} {
        error "$where: the input '$waveform' holds no terms"
    }
    set pairs {}
    set sum 0.0
    foreach term $waveform {
        if {[catch {llength $term} size] || $size != 3} {
            error "$where: the input term '$term' is not {coefficient tau power}"
        }
        lassign $term a tau power
        if {![finite $a]} {
            error "$where: the input term '$term' has the coefficient '$a'"
        }
        if {![finite $tau] || $tau < 0.0} {
            error "$where: the input term '$term' has the time constant '$tau'"
        }
        if {$power ne "0"} {
            error "$where: the input term '$term' has the power '$power', not 0"
        }
        lappend pairs [list [expr {double($a)}] [expr {double($tau)}]]
        set sum [expr {$sum + $a}]
    }
    if {abs($sum - 1.0) > $balance} {
        error "$where: the input coefficients sum to [format %.9g $sum], not 1"
    }
    return $pairs
}

# Give the coefficient c_k of the pole at index k of poles for a network
# with the zero time constant zero. The factor tau_k^(n-2) is spread over
# the differences, so that an input pole of zero gives zero and a tiny
# network pole gives no 0/0.
proc ::jetra::response::coefficient {poles k zero} {
    set tau [lindex $poles $k]
    set c [expr {$tau - $zero}]
    set powers [expr {[llength $poles] - 2}]
    set i 0
    foreach other $poles {
        if {$i != $k} {
            if {$powers > 0} {
                set c [expr {$c * $tau / ($tau - $other)}]
                incr powers -1
            } else {
                set c [expr {$c / ($tau - $other)}]
            }
        }
        incr i
    }
    return $c
}

# Give Q(m) and Q'(m) for the pair of poles that meet at m, with
# Q(x) = x^(n-2) (x - zero) / prod (x - other) over the other poles
proc ::jetra::response::paired {m n zero others} {
    if {$n == 3} {
        set top [expr {$m * ($m - $zero)}]
        set rise [expr {2.0 * $m - $zero}]
    } else {
        set top [expr {$m - $zero}]
        set rise 1.0
    }
    set bottom 1.0
    set share 0.0
    foreach other $others {
        set bottom [expr {$bottom * ($m - $other)}]
        set share [expr {$share + 1.0 / ($m - $other)}]
    }
    return [list [expr {$top / $bottom}] [expr {($rise - $top * $share) / $bottom}]]
}

# Add a term to a dict from {tau power} to the coefficient
proc ::jetra::response::add {merged term} {
    lassign $term c tau power
    set key [list $tau $power]
    if {[dict exists $merged $key]} {
        set c [expr {[dict get $merged $key] + $c}]
    }
    dict set merged $key $c
    return $merged
}

# Give the response to each input term through H(s) = (1 + s zero) /
# prod (1 + s pole). Gives {owns network}: owns holds each input term's
# own terms in input order, and network the network poles' terms merged by
# time constant and power, as a dict from {tau power} to the coefficient.
# An input pole within closeness of a network pole, or two network poles
# so close, are evaluated as the limit, the derivative at their midpoint.
proc ::jetra::response::parts {pairs network zero where} {
    variable closeness
    set owns {}
    set merged [dict create]
    foreach pair $pairs {
        lassign $pair a b
        set poles [list $b {*}$network]
        set n [llength $poles]

        # Find the poles that meet
        set close {}
        for {set i 0} {$i < $n} {incr i} {
            for {set j [expr {$i + 1}]} {$j < $n} {incr j} {
                set u [lindex $poles $i]
                set v [lindex $poles $j]
                if {abs($u - $v) <= $closeness * max($u, $v)} {
                    lappend close [list $i $j]
                }
            }
        }
        if {[llength $close] > 1} {
            error "$where: the time constants [join $poles {, }] s coincide within a share of $closeness"
        }

        # Give each pole's term, or the pair's limit
        set own {}
        set meeting [lindex $close 0]
        for {set k 0} {$k < $n} {incr k} {
            if {$k in $meeting} {
                continue
            }
            set c [expr {$a * [coefficient $poles $k $zero]}]
            if {$k == 0} {
                lappend own [list $c $b 0]
            } else {
                set merged [add $merged [list $c [lindex $poles $k] 0]]
            }
        }
        if {[llength $meeting] == 2} {
            lassign $meeting i j
            set m [expr {0.5 * ([lindex $poles $i] + [lindex $poles $j])}]
            set others [lreplace $poles $j $j]
            set others [lreplace $others $i $i]
            lassign [paired $m $n $zero $others] q slope
            set limit [list [list [expr {$a * $slope}] $m 0] [list [expr {-$a * $q / $m}] $m 1]]
            if {$i == 0} {
                lappend own {*}$limit
            } else {
                foreach term $limit {
                    set merged [add $merged $term]
                }
            }
        }
        lappend owns $own
    }

    return [list $owns $merged]
}

# Give the time constants, the zero and the halving flag of the network
# R1, C1 to ground, R2, C2 to ground. C1 = 0, or a C1 so small that
# R1 C1 underflows, is the one-pole limit (R1 + R2) C2 with the zero R2 C2.
proc ::jetra::response::network {r1 c1 r2 c2} {
    set near [expr {$r1 * $c1}]
    set far [expr {$r2 * $c2}]
    set cross [expr {$r1 * $c2}]
    if {$near == 0.0} {
        return [list [list [expr {($r1 + $r2) * $c2}]] $far 1]
    }
    set sum [expr {$near + $far + $cross}]
    set spread [expr {sqrt(($near - $far) ** 2 + $cross * ($cross + 2.0 * ($near + $far)))}]
    set slow [expr {0.5 * ($sum + $spread)}]
    set fast [expr {$near * ($far / $slow)}]
    return [list [list $slow $fast] $far 0]
}

# Join the own terms and the network terms into one waveform, the network
# terms scaled by share. A one-pole network's term is halved into two
# equal terms, so that a regular response has four terms.
proc ::jetra::response::join_terms {owns merged share halve} {
    set waveform {}
    foreach own $owns {
        lappend waveform {*}$own
    }
    dict for {key c} $merged {
        lassign $key tau power
        set c [expr {$share * $c}]
        if {$halve && $power == 0} {
            lappend waveform [list [expr {0.5 * $c}] $tau 0] [list [expr {0.5 * $c}] $tau 0]
        } else {
            lappend waveform [list $c $tau $power]
        }
    }
    return $waveform
}

# Give the response of the usual case at once, term for term as parts and
# join_terms give it: two input exponentials into two network poles, or
# into the leaf's one pole (r2 and c2 zero), with every element finite and
# positive and no two time constants within closeness. Gives the empty
# list for any other case, which the general path then checks and takes.
proc ::jetra::response::usual {waveform r1 c1 r2 c2} {
    variable closeness
    variable balance
    if {[catch {
        lassign $waveform first second
        lassign $first a1 b1 p1
        lassign $second a2 b2 p2
        set plain [expr {[llength $waveform] == 2 && [llength $first] == 3 && [llength $second] == 3
            && $p1 eq "0" && $p2 eq "0" && $b1 > 0.0 && $b2 > 0.0 && $b1 < Inf && $b2 < Inf
            && abs($a1 + $a2 - 1.0) <= $balance && abs($a1) < Inf && abs($a2) < Inf
            && $r1 > 0.0 && $c1 > 0.0 && $r1 * $c1 > 0.0 && $r1 < Inf && $c1 < Inf
            && $r2 >= 0.0 && $c2 >= 0.0 && $r2 < Inf && $c2 < Inf}]
    }] || !$plain} {
        return {}
    }
    set a1 [expr {double($a1)}]
    set a2 [expr {double($a2)}]
    set b1 [expr {double($b1)}]
    set b2 [expr {double($b2)}]

    # Leaf
    if {$r2 == 0.0 && $c2 == 0.0} {
        set m [expr {$r1 * $c1}]
        if {abs($b1 - $m) <= $closeness * ($b1 > $m ? $b1 : $m) || abs($b2 - $m) <= $closeness * ($b2 > $m ? $b2 : $m)} {
            return {}
        }
        set c [expr {$a1 * ($m / ($m - $b1)) + $a2 * ($m / ($m - $b2))}]
        set half [expr {0.5 * $c}]
        return [list [list [expr {$a1 * ($b1 / ($b1 - $m))}] $b1 0] [list [expr {$a2 * ($b2 / ($b2 - $m))}] $b2 0] \
            [list $half $m 0] [list $half $m 0]]
    }
    if {!($r2 > 0.0 && $c2 > 0.0)} {
        return {}
    }

    # Two network poles
    lassign [network $r1 $c1 $r2 $c2] poles zero halve
    if {$halve} {
        return {}
    }
    lassign $poles slow fast
    if {abs($b1 - $slow) <= $closeness * ($b1 > $slow ? $b1 : $slow) || abs($b1 - $fast) <= $closeness * ($b1 > $fast ? $b1 : $fast)
            || abs($b2 - $slow) <= $closeness * ($b2 > $slow ? $b2 : $slow) || abs($b2 - $fast) <= $closeness * ($b2 > $fast ? $b2 : $fast)
            || $slow - $fast <= $closeness * $slow} {
        return {}
    }
    set own1 [expr {$a1 * (($b1 - $zero) * $b1 / ($b1 - $slow) / ($b1 - $fast))}]
    set own2 [expr {$a2 * (($b2 - $zero) * $b2 / ($b2 - $slow) / ($b2 - $fast))}]
    set high [expr {$a1 * (($slow - $zero) * $slow / ($slow - $b1) / ($slow - $fast)) + $a2 * (($slow - $zero) * $slow / ($slow - $b2) / ($slow - $fast))}]
    set low [expr {$a1 * (($fast - $zero) * $fast / ($fast - $b1) / ($fast - $slow)) + $a2 * (($fast - $zero) * $fast / ($fast - $b2) / ($fast - $slow))}]
    return [list [list $own1 $b1 0] [list $own2 $b2 0] [list $high $slow 0] [list $low $fast 0]]
}

# Give the waveform at node x (at C1) of the two-segment network driven by
# input: R1 from the input to x, C1 from x to ground, R2 from x to a node
# with C2 to ground. C1 = 0 exactly is the one-pole limit, whose response
# jumps at t = 0 for a step input. The terms are each input term's own
# term in input order, then the network poles' terms, the slower first.
proc ::jetra::response::segment {waveform r1 c1 r2 c2 where} {
    set usual [usual $waveform $r1 $c1 $r2 $c2]
    if {[llength $usual]} {
        return $usual
    }
    set r1 [element $r1 R1 ohm positive $where]
    set c1 [element $c1 C1 F zero $where]
    set r2 [element $r2 R2 ohm positive $where]
    set c2 [element $c2 C2 F positive $where]
    set pairs [input $waveform $where]
    lassign [network $r1 $c1 $r2 $c2] poles zero halve
    lassign [parts $pairs $poles $zero $where] owns merged
    return [join_terms $owns $merged 1.0 $halve]
}

# Give the waveform at C1 of one segment, R1 from the input to C1
proc ::jetra::response::leaf {waveform r1 c1 where} {
    set usual [usual $waveform $r1 $c1 0.0 0.0]
    if {[llength $usual]} {
        return $usual
    }
    set r1 [element $r1 R1 ohm positive $where]
    set c1 [element $c1 C1 F positive $where]
    set pairs [input $waveform $where]
    lassign [parts $pairs [list [expr {$r1 * $c1}]] 0.0 $where] owns merged
    return [join_terms $owns $merged 1.0 1]
}

# Give the waveform at the driver pin with the two-segment driver model:
# the source through Rd to the pin, then R1, C1, R2 and C2. The pin has no
# capacitor, so its voltage is (R1 v_source + Rd v_C1) / (Rd + R1).
proc ::jetra::response::tap {waveform rd model where} {
    set rd [element $rd Rd ohm positive $where]
    if {[catch {dict size $model}]} {
        error "$where: the two-segment model '$model' is no dict"
    }
    if {[dict exists $model failed]} {
        error "$where: the two-segment model failed: [dict get $model failed]"
    }
    foreach key {r1 c1 r2 c2} {
        if {![dict exists $model $key]} {
            error "$where: the two-segment model has no $key"
        }
    }
    set r1 [element [dict get $model r1] R1 ohm positive $where]
    set c1 [element [dict get $model c1] C1 F zero $where]
    set r2 [element [dict get $model r2] R2 ohm positive $where]
    set c2 [element [dict get $model c2] C2 F positive $where]
    set pairs [input $waveform $where]
    lassign [network [expr {$rd + $r1}] $c1 $r2 $c2] poles zero halve
    lassign [parts $pairs $poles $zero $where] owns merged

    # Add the source's share to each input term's own term
    set direct [expr {$r1 / ($rd + $r1)}]
    set through [expr {$rd / ($rd + $r1)}]
    set joined {}
    foreach own $owns pair $pairs {
        lassign $pair a b
        set scaled [lmap term $own {lreplace $term 0 0 [expr {$through * [lindex $term 0]}]}]
        if {[llength $scaled] == 1 && [lindex $scaled 0 1] == $b && [lindex $scaled 0 2] == 0} {
            set scaled [list [list [expr {[lindex $scaled 0 0] + $direct * $a}] $b 0]]
        } else {
            lappend scaled [list [expr {$direct * $a}] $b 0]
        }
        lappend joined $scaled
    }
    return [join_terms $joined $merged $through $halve]
}

# Give a waveform's value at time t in seconds, zero before the input
proc ::jetra::response::value {waveform t} {
    if {$t <= 0.0} {
        return 0.0
    }
    set sum 0.0
    foreach term $waveform {
        lassign $term a tau power
        if {$power == 0} {
            if {$tau == 0.0} {
                set sum [expr {$sum + $a}]
            } else {
                set sum [expr {$sum + $a * (1.0 - exp(-$t / $tau))}]
            }
        } elseif {$power == 1} {
            set x [expr {$t / $tau}]
            set sum [expr {$sum + $a * $x * exp(-$x)}]
        } else {
            error "the waveform term '$term' has the power '$power', not 0 or 1"
        }
    }
    return $sum
}

# Give a waveform's time derivative at time t. A step adds nothing, and
# at t = 0 the derivative is the one from the right.
proc ::jetra::response::slope {waveform t} {
    if {$t < 0.0} {
        return 0.0
    }
    set sum 0.0
    foreach term $waveform {
        lassign $term a tau power
        if {$power == 0} {
            if {$tau != 0.0} {
                set sum [expr {$sum + $a / $tau * exp(-$t / $tau)}]
            }
        } elseif {$power == 1} {
            set x [expr {$t / $tau}]
            set sum [expr {$sum + $a / $tau * (1.0 - $x) * exp(-$x)}]
        } else {
            error "the waveform term '$term' has the power '$power', not 0 or 1"
        }
    }
    return $sum
}

# Give a waveform's final value, the sum of its power-0 coefficients
proc ::jetra::response::final {waveform} {
    set sum 0.0
    foreach term $waveform {
        lassign $term a tau power
        if {$power == 0} {
            set sum [expr {$sum + $a}]
        } elseif {$power != 1} {
            error "the waveform term '$term' has the power '$power', not 0 or 1"
        }
    }
    return $sum
}
