# Admittance moments, pi models and Elmore delays

namespace eval ::jetra::moments {
    variable rounding 1e-9
}

# Give the moments y1 to y4 of an admittance seen through a series
# resistor, from the moments of the admittance behind it
proc ::jetra::moments::through {ohms moments} {
    lassign $moments a1 a2 a3 a4
    set r $ohms
    return [list \
        $a1 \
        [expr {$a2 - $r * $a1 * $a1}] \
        [expr {$a3 - 2.0 * $r * $a1 * $a2 + $r * $r * $a1 * $a1 * $a1}] \
        [expr {$a4 - $r * (2.0 * $a1 * $a3 + $a2 * $a2) + 3.0 * $r * $r * $a1 * $a1 * $a2
            - $r * $r * $r * $a1 * $a1 * $a1 * $a1}]]
}

# Add the moments of parallel branches
proc ::jetra::moments::add {first second} {
    return [lmap a $first b $second {expr {$a + $b}}]
}

# Give the pi model of a node's moments as a dict of leaf, cfar, cnear,
# r and zero (Cnear taken as zero). A downstream without resistance is the
# leaf case, and any non-positive element is an error.
proc ::jetra::moments::pi {moments where} {
    variable rounding
    lassign $moments y1 y2 y3
    if {$y2 == 0.0 && $y3 == 0.0} {
        return [dict create leaf 1]
    }
    if {$y2 >= 0.0 || $y3 <= 0.0} {
        error "$where: the moments y2 = $y2 and y3 = $y3 give no pi model"
    }
    set cfar [expr {$y2 * $y2 / $y3}]
    set cnear [expr {$y1 - $cfar}]
    set r [expr {-$y3 * $y3 / ($y2 * $y2 * $y2)}]
    set zero 0
    if {abs($cnear) <= $rounding * $y1} {
        set cnear 0.0
        set zero 1
    }
    if {$cnear < 0.0 || $cfar <= 0.0 || $r <= 0.0} {
        error "$where: the pi model has Cnear $cnear F, Cfar $cfar F and R $r ohm"
    }
    return [dict create leaf 0 cfar $cfar cnear $cnear r $r zero $zero]
}

# Compute every node's moments, pi model and Elmore delay, leaves to root
# for the moments and root to leaves for the delays. Gives a dict of node
# to a dict of moments (y1 to y4), pi and elmore (seconds).
proc ::jetra::moments::compute {tree} {
    set name [dict get $tree net]
    set order [dict get $tree order]
    set result [dict create]

    # Moments from the leaves
    foreach node [lreverse $order] {
        set moments [list [dict get $tree capacitance $node] 0.0 0.0 0.0]
        foreach child [dict get $tree children $node] {
            set moments [add $moments [through [dict get $tree ohms $child] [dict get $result $child moments]]]
        }
        dict set result $node [dict create moments $moments]
    }

    # Pi models and Elmore delays from the root
    foreach node $order {
        set parent [dict get $tree parent $node]
        if {$parent eq ""} {
            set elmore 0.0
        } else {
            set elmore [expr {[dict get $result $parent elmore]
                + [dict get $tree ohms $node] * [lindex [dict get $result $node moments] 0]}]
        }
        dict set result $node elmore $elmore
        dict set result $node pi [pi [dict get $result $node moments] "$name, node $node"]
    }
    return $result
}

# Fit the two-segment model of the thesis's special driver model to four
# moments: R1 in series, then C1 to ground, then R2 and C2. Gives a dict of
# r1, c1, r2 and c2, or of failed with the reason where an element is not
# positive.
proc ::jetra::moments::two_segment {moments} {
    lassign $moments y1 y2 y3 y4
    set denominator [expr {$y1 * $y1 * $y4 - 2.0 * $y1 * $y2 * $y3 + $y2 * $y2 * $y2}]
    if {$denominator == 0.0} {
        return [dict create failed "the fit's denominator is zero"]
    }
    set r1 [expr {($y3 * $y3 - $y2 * $y4) / $denominator}]
    set u [expr {-$y2 - $r1 * $y1 * $y1}]
    set v [expr {$y3 + 2.0 * $r1 * $y1 * $y2 + $r1 * $r1 * $y1 * $y1 * $y1}]
    if {$u <= 0.0 || $v <= 0.0} {
        return [dict create failed [format "R1 %.6g ohm leaves R2 C2^2 = %.6g and R2^2 C2^3 = %.6g" $r1 $u $v]]
    }
    set c2 [expr {$u * $u / $v}]
    set r2 [expr {$v * $v / ($u * $u * $u)}]
    set c1 [expr {$y1 - $c2}]
    if {$r1 <= 0.0 || $c1 <= 0.0 || $r2 <= 0.0 || $c2 <= 0.0} {
        return [dict create failed [format "R1 %.6g ohm, C1 %.6g F, R2 %.6g ohm, C2 %.6g F" $r1 $c1 $r2 $c2]]
    }
    return [dict create r1 $r1 c1 $c1 r2 $r2 c2 $c2]
}

# Give the moments of the two-segment model
proc ::jetra::moments::of_two_segment {model} {
    set far [through [dict get $model r2] [list [dict get $model c2] 0.0 0.0 0.0]]
    set near [add [list [dict get $model c1] 0.0 0.0 0.0] $far]
    return [through [dict get $model r1] $near]
}
