# Two-exponential reduction: the closed-form error, Newton, the fallback,
# the bound and the floor, and their limits

namespace eval ::test::reduce {
    namespace import ::tcltest::test

    # Give the value of a waveform at t, term by term from the waveform table
    proc value {waveform t} {
        set sum 0.0
        foreach term $waveform {
            lassign $term a tau power
            if {$tau == 0.0} {
                set sum [expr {$sum + ($t > 0.0 ? $a : 0.0)}]
            } elseif {$power == 0} {
                set sum [expr {$sum + $a * (1.0 - exp(-$t / $tau))}]
            } else {
                set sum [expr {$sum + $a * $t / $tau * exp(-$t / $tau)}]
            }
        }
        return $sum
    }

    # Give the nodes and weights of n-point Gauss-Legendre on [-1, 1], by
    # Newton on the Legendre polynomial from the usual cosine start
    proc legendre {n} {
        set rule {}
        for {set i 1} {$i <= $n} {incr i} {
            set x [expr {cos(acos(-1.0) * ($i - 0.25) / ($n + 0.5))}]
            for {set k 0} {$k < 100} {incr k} {
                set p0 1.0
                set p1 $x
                for {set j 2} {$j <= $n} {incr j} {
                    set p2 [expr {((2.0 * $j - 1.0) * $x * $p1 - ($j - 1.0) * $p0) / $j}]
                    set p0 $p1
                    set p1 $p2
                }
                set slope [expr {$n * ($x * $p1 - $p0) / ($x * $x - 1.0)}]
                set step [expr {$p1 / $slope}]
                set x [expr {$x - $step}]
                if {abs($step) < 1e-16} {
                    break
                }
            }
            lappend rule $x [expr {2.0 / ((1.0 - $x * $x) * $slope * $slope)}]
        }
        return $rule
    }
    variable rule [legendre 8]

    # Integrate (f - g)^2 from 0 to 80 of the largest time constants, by
    # 8-point Gauss-Legendre on intervals from 0 to 1e-3 of the smallest
    # time constant and then growing by 5 % each
    proc quadrature {waveform fit} {
        variable rule
        set taus [lmap term [concat $waveform $fit] {
            if {[lindex $term 1] > 0.0} {lindex $term 1} else continue
        }]
        set start [expr {1e-3 * [tcl::mathfunc::min {*}$taus]}]
        set end [expr {80.0 * [tcl::mathfunc::max {*}$taus]}]
        set edges [list 0.0 $start]
        while {[lindex $edges end] < $end} {
            lappend edges [expr {[lindex $edges end] * 1.05}]
        }
        set sum 0.0
        foreach left [lrange $edges 0 end-1] right [lrange $edges 1 end] {
            set half [expr {0.5 * ($right - $left)}]
            set middle [expr {0.5 * ($right + $left)}]
            foreach {x w} $rule {
                set t [expr {$middle + $half * $x}]
                set difference [expr {[value $waveform $t] - [value $fit $t]}]
                set sum [expr {$sum + $w * $half * $difference * $difference}]
            }
        }
        return $sum
    }

    # Give the response of the two-segment network to a two-exponential
    # input, for distinct poles: each input term a (1 - exp(-t/b)) gives
    # a c_k (1 - exp(-t/tau_k)) over the poles b, m3, m4 with
    # c_k = tau_k (tau_k - R2 C2) / prod over the other poles of (tau_k - tau_i)
    proc respond {input r1 c1 r2 c2} {
        set a [expr {$r1 * $c1 * $r2 * $c2}]
        set b [expr {$r1 * $c1 + $r2 * $c2 + $r1 * $c2}]
        set root [expr {sqrt($b * $b - 4.0 * $a)}]
        set zero [expr {$r2 * $c2}]
        set waveform {}
        foreach term $input {
            lassign $term weight tau
            set poles [list $tau [expr {0.5 * ($b + $root)}] [expr {2.0 * $a / ($b + $root)}]]
            foreach k $poles {
                set c [expr {$k * ($k - $zero)}]
                foreach i $poles {
                    if {$i != $k} {
                        set c [expr {$c / ($k - $i)}]
                    }
                }
                lappend waveform [list [expr {$weight * $c}] $k 0]
            }
        }
        return $waveform
    }

    # Give the response of the leaf RC to a two-exponential input
    proc leaf {input r c} {
        set m [expr {$r * $c}]
        set waveform {}
        foreach term $input {
            lassign $term weight tau
            lappend waveform [list [expr {$weight * $tau / ($tau - $m)}] $tau 0] [list [expr {$weight * $m / ($m - $tau)}] $m 0]
        }
        return $waveform
    }

    # Give the step response of three poles, sum_k c_k (1 - exp(-t/tau_k))
    # with c_k = tau_k^2 / prod over the other poles of (tau_k - tau_i)
    proc poles {taus} {
        set waveform {}
        foreach k $taus {
            set c [expr {$k * $k}]
            foreach i $taus {
                if {$i != $k} {
                    set c [expr {$c / ($k - $i)}]
                }
            }
            lappend waveform [list $c $k 0]
        }
        return $waveform
    }

    # Tell whether two values agree to a relative tolerance
    proc near {a b share} {
        return [expr {abs($a - $b) <= $share * max(abs($a), abs($b))}]
    }

    # Give the checks that every fit must pass: x1 + x2 = 1, y1 at least
    # 1.01 y2 (1.01 y2 within rounding on the bound), y2 at least the floor
    # of 1e-10 of y1, and E at the result not above E at the guess beyond
    # its rounding
    proc sound {fit} {
        dict with fit {}
        set misses {}
        if {abs($x1 + $x2 - 1.0) > 1e-12} {
            lappend misses "x1 + x2 = [expr {$x1 + $x2}]"
        }
        if {!($y2 > 0.0) || $y1 < 1.01 * $y2 * (1.0 - 1e-14)} {
            lappend misses "y1 $y1 and y2 $y2"
        }
        if {$bound && ![near $y1 [expr {1.01 * $y2}] 1e-14]} {
            lappend misses "bound with y1 / y2 = [expr {$y1 / $y2}]"
        }
        if {$y2 < 1e-10 * $y1 / 1.01 * (1.0 - 1e-12) && !$floor} {
            lappend misses "y2 $y2 below the floor"
        }
        if {!($error <= $guess_error * (1.0 + 1e-9) + 1e-15 * $y1)} {
            lappend misses "E $error above $guess_error at the guess"
        }
        return $misses
    }

    # Give the least E, in seconds, over a grid of 40 points a decade in
    # both time constants, from the floor to ten times the largest time
    # constant, with the bound and the floor, as a reference for the least
    # of the candidates
    proc least {waveform} {
        set shape [::jetra::reduce::parse $waveform "test net, node n1"]
        set gap [expr {log(1.01)}]
        set low [expr {log(1e-10)}]
        set step [expr {log(10.0) / 40.0}]
        set lowest Inf
        for {set a [expr {$low + $gap}]} {$a <= log(10.0)} {set a [expr {$a + $step}]} {
            set points [list $low [expr {$a - $gap}]]
            for {set z $low} {$z < $a - $gap} {set z [expr {$z + $step}]} {
                lappend points $z
            }
            foreach z $points {
                set e [lindex [::jetra::reduce::value $shape $a $z] 0]
                if {$e < $lowest} {
                    set lowest $e
                }
            }
        }
        return [expr {$lowest * [dict get $shape scale]}]
    }

    puts "reduce: closed-form error against quadrature"

    variable shapes {
        {{0.6 4e-12 0} {0.5 1.5e-12 0} {-0.2 6e-13 0} {0.1 2e-13 0}}
        {{1.2 3e-12 0} {-0.2 1e-12 0} {0.4 2e-12 1}}
        {{0.25 0 0} {0.5 2e-12 0} {0.25 7e-13 0}}
    }
    variable points {{0.7 2.5e-12 4e-13} {-0.3 5e-12 1.2e-12} {45.0 1.01e-12 1e-12}}

    test reduce-error-quadrature {the closed-form E matches 8-point Gauss-Legendre within 1e-6, for four power-0 terms, a power-1 term and a step term, at three fits} {
        set misses {}
        foreach waveform $shapes {
            foreach point $points {
                lassign $point x1 y1 y2
                set closed [::jetra::reduce::misfit $waveform $x1 $y1 $y2 "test net, node n1"]
                set numeric [quadrature $waveform [list [list $x1 $y1 0] [list [expr {1.0 - $x1}] $y2 0]]]
                puts [format "reduce:   closed %.10g s, quadrature %.10g s" $closed $numeric]
                if {![near $closed $numeric 1e-6]} {
                    lappend misses [list $waveform $point $closed $numeric]
                }
            }
        }
        set misses
    } {}

    test reduce-best-x1 {E at the best x1, as value and state give it, equals misfit there and lies below misfit at x1 moved by 1e-3 either way} {
        set misses {}
        foreach waveform $shapes {
            set shape [::jetra::reduce::parse $waveform "test net, node n1"]
            set scale [dict get $shape scale]
            foreach point {{-0.1 -1.2} {0.0 -0.3} {0.3 -4.0}} {
                lassign $point a z
                lassign [::jetra::reduce::value $shape $a $z] e size x
                set state [::jetra::reduce::state $shape $a $z]
                set y1 [expr {exp($a) * $scale}]
                set y2 [expr {exp($z) * $scale}]
                set at [expr {[::jetra::reduce::misfit $waveform $x $y1 $y2 "test net, node n1"] / $scale}]
                set off [lmap dx {-1e-3 1e-3} {expr {[::jetra::reduce::misfit $waveform [expr {$x + $dx}] $y1 $y2 "test net, node n1"] / $scale}}]
                if {![near $e [lindex $state 0] 1e-10] || ![near $x [lindex $state 6] 1e-10] || ![near $e $at 1e-9]
                        || [lindex $off 0] <= $at || [lindex $off 1] <= $at} {
                    lappend misses [list $waveform $point $e $at $off]
                }
            }
        }
        set misses
    } {}

    test reduce-derivatives {the gradient and Hessian of E in the logarithms of y1 and y2 match central differences within 1e-6 of the largest entry} {
        set misses {}
        set h 1e-5
        foreach waveform $shapes {
            set shape [::jetra::reduce::parse $waveform "test net, node n1"]
            foreach point {{-0.1 -1.2} {0.0 -0.3} {-0.5 -0.51} {0.3 -4.0}} {
                lassign $point a z
                lassign [::jetra::reduce::state $shape $a $z] -> ea ez eaa eaz ezz
                set up [::jetra::reduce::state $shape [expr {$a + $h}] $z]
                set down [::jetra::reduce::state $shape [expr {$a - $h}] $z]
                set right [::jetra::reduce::state $shape $a [expr {$z + $h}]]
                set left [::jetra::reduce::state $shape $a [expr {$z - $h}]]
                set numeric [list \
                    [expr {([lindex $up 0] - [lindex $down 0]) / (2.0 * $h)}] \
                    [expr {([lindex $right 0] - [lindex $left 0]) / (2.0 * $h)}] \
                    [expr {([lindex $up 1] - [lindex $down 1]) / (2.0 * $h)}] \
                    [expr {([lindex $right 1] - [lindex $left 1]) / (2.0 * $h)}] \
                    [expr {([lindex $right 2] - [lindex $left 2]) / (2.0 * $h)}]]
                set exact [list $ea $ez $eaa $eaz $ezz]
                set scale [tcl::mathfunc::max {*}[lmap value $exact {expr {abs($value)}}]]
                foreach value $exact other $numeric {
                    if {abs($value - $other) > 1e-6 * $scale} {
                        lappend misses [list $waveform $point $exact $numeric]
                        break
                    }
                }
            }
        }
        set misses
    } {}

    test reduce-written-out {the sums written out for three and four plain terms equal those of the loop over terms within 1e-12} {
        set misses {}
        foreach waveform {{{0.6 4e-12 0} {0.5 1.5e-12 0} {-0.2 6e-13 0} {0.1 2e-13 0}} {{0.7 4e-12 0} {0.5 1.5e-12 0} {-0.2 6e-13 0}}} {
            set shape [::jetra::reduce::parse $waveform "test net, node n1"]
            set written [::jetra::reduce::state $shape -0.2 -1.5]
            dict set shape ramps {0.0 1.0}
            set looped [::jetra::reduce::state $shape -0.2 -1.5]
            foreach one $written other $looped {
                if {![near $one $other 1e-12]} {
                    lappend misses [list [llength [dict get $shape plain]] $one $other]
                }
            }
        }
        set misses
    } {}

    puts "reduce: equal time constants at the bound"

    # The leaf RC = tr driven by 1 - exp(-t/tr) gives 1 - (1 + t/tr) exp(-t/tr),
    # a double pole. Three equal poles give a t^2 term, which no term of
    # power 0 or 1 can write, so three poles within 1e-3 of 1 ps stand in.
    variable double {{1 1e-12 0} {-1 1e-12 1}}
    variable triple [poles {0.999e-12 1e-12 1.001e-12}]
    variable wider [poles {0.99e-12 1e-12 1.01e-12}]

    test reduce-double-pole-guess {a response with one time constant puts the guess on the bound, centred on it} {
        lassign [::jetra::reduce::guess [::jetra::reduce::parse $double "test net, node n1"]] a z
        list [near [expr {exp($a - $z)}] 1.01 1e-14] [near [expr {exp(0.5 * ($a + $z))}] 1.0 1e-14]
    } {1 1}

    test reduce-double-pole {the double pole fits at the bound y1 = 1.01 y2, with E not above the least on a fine grid} {
        set fit [::jetra::reduce::fit $double "test net, node n1"]
        set grid [least $double]
        puts "reduce:   [dict get $fit method], x1 [dict get $fit x1], y1 [dict get $fit y1] s, y2 [dict get $fit y2] s, E [dict get $fit error] s, grid [format %.6g $grid] s"
        list [dict get $fit bound] [sound $fit] [expr {[dict get $fit error] <= $grid * (1.0 + 1e-9)}]
    } {1 {} 1}

    test reduce-three-poles {three poles within 1e-3 fit at the bound, within 1e-4 of the fit to three poles within 1e-2} {
        set close [::jetra::reduce::fit $triple "test net, node n1"]
        set far [::jetra::reduce::fit $wider "test net, node n1"]
        puts "reduce:   [dict get $close method], x1 [dict get $close x1], y1 [dict get $close y1] s, y2 [dict get $close y2] s"
        list [dict get $close bound] [dict get $far bound] [sound $close] [sound $far] \
            [lmap key {x1 y1 y2} {near [dict get $close $key] [dict get $far $key] 1e-4}]
    } {1 1 {} {} {1 1 1}}

    test reduce-bound-minimum {at the double pole's fit the curvature along the bound is positive and the bound holds E back, and 1% off the bound both fail} {
        set fit [::jetra::reduce::fit $double "test net, node n1"]
        set shape [::jetra::reduce::parse $double "test net, node n1"]
        set a [expr {log([dict get $fit y1] / 1e-12)}]
        set z [expr {log([dict get $fit y2] / 1e-12)}]
        set state [::jetra::reduce::state $shape $a $z]
        set along [::jetra::reduce::state $shape [expr {$a + 0.01}] [expr {$z + 0.01}]]
        list [::jetra::reduce::curved $state 1 0] [::jetra::reduce::release $state 1 0] \
            [expr {[lindex $along 1] + [lindex $along 2] > 0.0}]
    } {1 {} 1}

    puts "reduce: the least of the candidates"

    # A step of 0.3 has its best fit with y2 tending to 0, so the floor holds
    # it. A fast term at 2.5e-10 of the largest time constant, just above
    # the floor of 1e-10, is an exact fit inside the region, with E below the
    # floor's.
    variable jump {{0.3 0 0} {0.7 1e-12 0}}
    variable off_floor {{0.3 2.5e-22 0} {0.7 1e-12 0}}

    test reduce-floor-least {a step part fits at the floor with x2 its size and E not above the least on a fine grid} {
        set fit [::jetra::reduce::fit $jump "test net, node n1"]
        set grid [least $jump]
        puts "reduce:   [dict get $fit method], floor [dict get $fit floor], x2 [dict get $fit x2], y1 [dict get $fit y1] s, y2 [dict get $fit y2] s, E [dict get $fit error] s, grid [format %.6g $grid] s"
        list [dict get $fit floor] [near [dict get $fit y2] 1e-22 1e-12] [near [dict get $fit x2] 0.3 1e-6] \
            [near [dict get $fit y1] 1e-12 1e-6] [sound $fit] [expr {[dict get $fit error] <= $grid * (1.0 + 1e-9)}]
    } {1 1 1 1 {} 1}

    test reduce-floor-off {a fast term just above the floor fits inside the region, with E below E at the floor with the same y1} {
        set fit [::jetra::reduce::fit $off_floor "test net, node n1"]
        set shape [::jetra::reduce::parse $off_floor "test net, node n1"]
        set floored [expr {[lindex [::jetra::reduce::value $shape [expr {log([dict get $fit y1] / 1e-12)}] [expr {log(1e-10)}]] 0] * 1e-12}]
        puts "reduce:   [dict get $fit method], floor [dict get $fit floor], y2 [dict get $fit y2] s, E [dict get $fit error] s, at the floor [format %.6g $floored] s"
        list [dict get $fit floor] [near [dict get $fit y2] 2.5e-22 1e-4] [sound $fit] [expr {[dict get $fit error] < $floored}]
    } {0 1 {} 1}

    test reduce-bound-wins {where the bound holds the least E, the fit is on the bound and not held by the floor} {
        set fit [::jetra::reduce::fit $double "test net, node n1"]
        list [dict get $fit bound] [dict get $fit floor]
    } {1 0}

    test reduce-floor-crossings {a floor of 1e-13 instead of 1e-10 moves the 50% and 90% crossings of the step part's fit, above its jump, by less than 1e-6} -body {
        set found {}
        set fit [::jetra::reduce::fit $jump "test net, node n1"]
        set ::jetra::reduce::floor 1e-13
        set lower [::jetra::reduce::fit $jump "test net, node n1"]
        foreach level {0.5 0.9} {
            set first [dict get [::jetra::crossing::find [dict get $fit waveform] $level test] time]
            set second [dict get [::jetra::crossing::find [dict get $lower waveform] $level test] time]
            puts [format "reduce:   %.0f%% at %.9g s with the floor, %.9g s with 1e-13" [expr {100 * $level}] $first $second]
            lappend found [near $first $second 1e-6]
        }
        set found
    } -cleanup {
        set ::jetra::reduce::floor 1e-10
    } -result {1 1}

    puts "reduce: a saddle that Newton converges to"

    # Found by a seeded search for a Newton run from the guess that converges
    # to a point whose Hessian is not positive definite: seed 1, 20000
    # responses of two-segment networks with each R log-uniform from 10 to
    # 1000 ohm and each C from 1 to 100 fF, to inputs x1 (1 - exp(-t/y1))
    # + x2 (1 - exp(-t/y2)) with y1 log-uniform from 1 to 100 ps, y1 / y2
    # from 1.02 to 100 and x1 uniform from -0.2 to 1.2, keeping responses
    # with no coefficient above 10 and Newton's x1 at least 1e-3 from 0
    # and 1. It is the one case found, the response of R1 465.031 ohm,
    # C1 23.1919 fF, R2 156.650 ohm and C2 15.9940 fF to
    # 0.141076 (1 - exp(-t/7.98776 ps)) + 0.858924 (1 - exp(-t/0.688033 ps)).
    variable saddle {
        {-0.08265276428335996 7.987764021497862e-12 0} {0.22557743728033655 1.933021374563791e-11 0}
        {-0.0018483538253596292 1.397875155277488e-12 0} {-0.08116377920390698 6.880325744763461e-13 0}
        {0.8356150507275523 1.933021374563791e-11 0} {0.10447240930473776 1.397875155277488e-12 0}
    }

    test reduce-saddle-newton {Newton from the guess converges to a point whose Hessian is not positive definite, which is not accepted} {
        set shape [::jetra::reduce::parse $saddle "test net, node n1"]
        set run [::jetra::reduce::newton $shape [::jetra::reduce::guess $shape]]
        puts [format "reduce:   Newton ends %s after %d steps with E %.6g of the largest time constant" \
            [dict get $run outcome] [dict get $run steps] [lindex [dict get $run state] 0]]
        list [dict get $run outcome] [::jetra::reduce::curved [dict get $run state] 0 0] [::jetra::reduce::accepted $run]
    } {converged 0 0}

    test reduce-saddle-fallback {the saddle case fits below the saddle's E, at a minimum, with E not above the least on a fine grid} {
        set shape [::jetra::reduce::parse $saddle "test net, node n1"]
        set run [::jetra::reduce::newton $shape [::jetra::reduce::guess $shape]]
        set fit [::jetra::reduce::fit $saddle "test net, node n1"]
        set grid [least $saddle]
        puts [format "reduce:   %s, x1 %.6g, y1 %.6g s, y2 %.6g s, E %.6g s, grid %.6g s, bound %d" [dict get $fit method] \
            [dict get $fit x1] [dict get $fit y1] [dict get $fit y2] [dict get $fit error] $grid [dict get $fit bound]]
        list [expr {[dict get $fit method] ne "newton"}] [sound $fit] \
            [expr {[dict get $fit error] < [lindex [dict get $run state] 0] * [dict get $shape scale]}] \
            [expr {[dict get $fit error] <= $grid * (1.0 + 1e-9)}]
    } {1 {} 1 1}

    puts "reduce: ordinary fits"

    test reduce-exact-two {a two-exponential waveform is its own fit, in both orders of its terms} {
        set result {}
        foreach waveform {{{0.3 3e-12 0} {0.7 1e-12 0}} {{0.7 1e-12 0} {0.3 3e-12 0}}} {
            set fit [::jetra::reduce::fit $waveform "test net, node n1"]
            set scale [quadrature $waveform {{1.0 0 0}}]
            puts "reduce:   [dict get $fit method], E [dict get $fit error] s of [format %.6g $scale] s for a step"
            lappend result [list [dict get $fit method] [expr {abs([dict get $fit error]) < 1e-12 * $scale}] \
                [near [dict get $fit x1] 0.3 1e-6] [near [dict get $fit y1] 3e-12 1e-6] [near [dict get $fit y2] 1e-12 1e-6]]
        }
        set result
    } {{newton 1 1 1 1} {newton 1 1 1 1}}

    test reduce-single {a single exponential is its own fit, with x2 = 0} {
        set fit [::jetra::reduce::fit {{0.5 2e-12 0} {0.5 2e-12 0}} "test net, node n1"]
        lmap key {method x1 y1 x2 bound floor} {dict get $fit $key}
    } {exact 1.0 2e-12 0.0 0 0}

    variable realistic [list \
        [respond {{0.5 15e-12 0} {0.5 15e-12 0}} 200 20e-15 150 10e-15] \
        [respond {{0.8 20e-12 0} {0.2 4e-12 0}} 300 15e-15 500 30e-15] \
        [respond {{1.3 8e-12 0} {-0.3 2e-12 0}} 50 40e-15 400 8e-15] \
        [leaf {{0.6 10e-12 0} {0.4 3e-12 0}} 1000 5e-15]]

    test reduce-realistic {fits of network responses pass every check, lie not above the least on a fine grid, and the reversed terms give the same fit} {
        set misses {}
        foreach waveform $realistic {
            set fit [::jetra::reduce::fit $waveform "test net, node n1"]
            set reversed [::jetra::reduce::fit [lreverse $waveform] "test net, node n1"]
            set grid [least $waveform]
            puts [format "reduce:   %s, x1 %.6g, y1 %.6g s, y2 %.6g s, E %.4g s from %.4g s at the guess, grid %.4g s" [dict get $fit method] \
                [dict get $fit x1] [dict get $fit y1] [dict get $fit y2] [dict get $fit error] [dict get $fit guess_error] $grid]
            lappend misses {*}[sound $fit] {*}[sound $reversed]
            foreach key {x1 y1 y2} {
                if {![near [dict get $fit $key] [dict get $reversed $key] 1e-9]} {
                    lappend misses "$key [dict get $fit $key] reversed [dict get $reversed $key]"
                }
            }
            if {!([dict get $fit error] <= $grid * (1.0 + 1e-9))} {
                lappend misses "E [dict get $fit error] above the grid's [format %.6g $grid]"
            }
        }
        set misses
    } {}

    test reduce-fallback-triggers {a Newton step that makes E grow or leaves the region sends the fit to the fallback, which descends from the leading terms, the guess and the bound} {
        lmap waveform [list [lindex $realistic 1] $double] {
            set shape [::jetra::reduce::parse $waveform "test net, node n1"]
            set run [::jetra::reduce::newton $shape [::jetra::reduce::guess $shape]]
            set fit [::jetra::reduce::fit $waveform "test net, node n1"]
            list [dict get $run outcome] [expr {[dict get $fit method] in {leading fallback}}] \
                [expr {[dict get $run steps] == [dict get $fit newton_steps]}] [expr {[dict get $fit fallback_steps] > 0}]
        }
    } {{grew 1 1 1} {left 1 1 1}}

    # A 58.56 ps source into R1 10.77 ohm, C1 4.3 fF, R2 16.71 ohm and
    # C2 1.63 fF leaves x2 near -1e-3, where the Hessian is ill-conditioned
    test reduce-newton-decrement {Newton on a slow input into a small net converges from the guess} {
        set fit [::jetra::reduce::fit [respond {{0.5 58.56e-12 0} {0.5 58.56e-12 0}} 10.77 4.3e-15 16.71 1.63e-15] "test net, node n1"]
        puts [format "reduce:   %s after %d steps, x2 %.6g" [dict get $fit method] [dict get $fit newton_steps] [dict get $fit x2]]
        list [dict get $fit method] [sound $fit]
    } {newton {}}

    test reduce-settled {Newton from a fit's own end takes its last step at once, and from 5% off in y1 it does not} {
        set waveform [lindex $realistic 0]
        set shape [::jetra::reduce::parse $waveform "test net, node n1"]
        set scale [dict get $shape scale]
        set fit [::jetra::reduce::fit $waveform "test net, node n1"]
        set a [expr {log([dict get $fit y1] / $scale)}]
        set z [expr {log([dict get $fit y2] / $scale)}]
        lmap shift [list 0.0 [expr {log(1.05)}]] {
            set run [::jetra::reduce::newton $shape [list [expr {$a + $shift}] $z]]
            list [dict get $run outcome] [expr {[dict get $run steps] > 0}]
        }
    } {{converged 0} {converged 1}}

    puts "reduce: the fallback's grid and ends"

    # A stub term of coefficient a and time constant 1e-15 s beside terms at
    # 4 ps and 1 ps has a norm of 1.02e-3 of the norm of u at a = 0.052 and
    # of 0.98e-3 at a = 0.0498
    test reduce-span-share {a stub term with a norm just above 1e-3 of the norm of u sets the grid's range, and one just below does not} {
        lmap a {0.052 0.0498} {
            set waveform [list {0.7 4e-12 0} [list [expr {0.3 - $a}] 1e-12 0] [list $a 1e-15 0]]
            ::jetra::reduce::span [::jetra::reduce::parse $waveform "test net, node n1"]
        }
    } {{0.00025 1.0} {0.25 1.0}}

    # The response of R1 182.467 ohm, C1 5.28078 fF, R2 24.2092 ohm and
    # C2 37.3142 fF to 0.269277 (1 - exp(-t/3.03901 ps))
    # + 0.730723 (1 - exp(-t/0.157158 ps)), from a seeded probe, has two
    # basins in y2 at y1 = 1.0194625 of its largest time constant, 0.0074
    # and the bound
    variable basins [respond [list {0.2692772622542815 3.0390118403152703e-12} [list [expr {1.0 - 0.2692772622542815}] 1.571577744335264e-13]] \
        182.4669408672924 5.280778144838161e-15 24.209241947664847 3.731417007316938e-14]

    # The response at node net:21 of the committed case thesis018/s23_448436
    # to a rising step with the pi model is close to one exponential. Its
    # best fit lies in a basin at y1 near the largest time constant, with y2
    # far below the smallest time constant.
    variable single {
        {1.0112108247698237 1.0372407260638833e-13 0} {0.052756555703402326 1.1406877004343105e-14 0}
        {-0.03259196948471532 3.0453639036085306e-14 0} {-0.0313754109885106 2.358378076739041e-15 0}
    }

    # The responses at node net:2 of the committed case thesis018/s05_171271
    # falling and at node net:15 of thesis018/s20_432598 rising, to the
    # driver's source with the pi model. Both fit near the bound with x1 of
    # 51 and 102, where y1 and y2 trade off along a narrow valley.
    variable valley {
        {19.22130480911875 3.49707623691525e-10 0} {-18.221630371797946 3.312568662741602e-10 0}
        {0.0003236720665942272 7.668778606113133e-12 0} {1.8906126044229699e-6 1.3311176008787218e-12 0}
    }
    variable edge {
        {102.73256401609973 9.40171525925089e-10 0} {-101.7325745810216 9.308628969555334e-10 0}
        {8.676940868319882e-6 1.1186025896365106e-12 0} {1.8879810185119805e-6 1.7673468470848937e-13 0}
    }

    test reduce-hard-cases {two basins, a response close to one exponential and two narrow valleys each fit at a minimum, with E not above the least on a fine grid} {
        set misses {}
        foreach name {basins single valley edge} {
            variable $name
            set fit [::jetra::reduce::fit [set $name] "test net, node n1"]
            set grid [least [set $name]]
            puts [format "reduce:   %s: %s, x1 %.6g, y1 %.6g s, y2 %.6g s, E %.6g s, grid %.6g s, bound %d" $name [dict get $fit method] \
                [dict get $fit x1] [dict get $fit y1] [dict get $fit y2] [dict get $fit error] $grid [dict get $fit bound]]
            lappend misses {*}[lmap miss [sound $fit] {list $name $miss}]
            if {!([dict get $fit error] <= $grid * (1.0 + 1e-9))} {
                lappend misses "$name: E [dict get $fit error] above the grid's $grid"
            }
        }
        set misses
    } {}

    test reduce-join {a descent from the leading terms that comes within the join of the fit's own minimum ends joined, and with that minimum moved away it converges on its own} {
        set shape [::jetra::reduce::parse $basins "test net, node n1"]
        set scale [dict get $shape scale]
        set fit [::jetra::reduce::fit $basins "test net, node n1"]
        set a [expr {log([dict get $fit y1] / $scale)}]
        set z [expr {log([dict get $fit y2] / $scale)}]
        set e [expr {[dict get $fit error] / $scale}]
        set near [::jetra::reduce::descend $shape [list [expr {$a + 0.05}] [expr {$z - 0.05}]] [list $a $z $e]]
        set far [::jetra::reduce::descend $shape [list [expr {$a + 0.05}] [expr {$z - 0.05}]] [list [expr {$a + 1.0}] $z $e]]
        list [dict get $near outcome] [dict get $far outcome] [near [dict get $far z] $z 1e-6]
    } {joined converged 1}

    test reduce-lower {one end replaces another only where its E lies lower by more than 1e-9 of itself and the rounding of the sums, in both orders} {
        set base [list 1.0 0 0 0 0 0 0 1e-6]
        set lower [lreplace $base 0 0 [expr {1.0 - 3e-9}]]
        set close [lreplace $base 0 0 [expr {1.0 - 5e-10}]]
        list [::jetra::reduce::lower $lower $base] [::jetra::reduce::lower $base $lower] \
            [::jetra::reduce::lower $close $base] [::jetra::reduce::lower $base $close]
    } {1 0 0 0}

    # Responses of the mapped comparator's net _21_, whose nand2_1 driver
    # was fitted with a tr 1.5% from the pin's own pole: at the driver pin
    # _54_/Y, and at the sink _64_/A driven by the pin's fit. Each is two
    # poles 1.6% apart with coefficients near 65 of opposite sign, and a
    # term of a few femtoseconds.
    variable close_poles {
        {{-32.21550972442355 4.585431102965626e-11 0} {-32.21550972442355 4.585431102965626e-11 0}
            {65.43101952865666 4.656537457940473e-11 0} {-7.980957258408731e-8 9.008460260811989e-15 0}}
        {{63.99456743294884 4.6573807351747086e-11 0} {-62.99456752685468 4.584583561237292e-11 0}
            {4.695292028095155e-8 1.6126414591392002e-14 0} {4.695292028095155e-8 1.6126414591392002e-14 0}}
    }

    test reduce-close-poles {two close poles with opposite coefficients near 65 fit to E at the rounding, with the response's 10%, 50% and 90% crossings} {
        lmap waveform $close_poles {
            set fit [::jetra::reduce::fit $waveform "test net, node n1"]
            puts [format "reduce:   %s, x1 %.6g, y1 %.6g s, y2 %.6g s, E %.3g s" [dict get $fit method] \
                [dict get $fit x1] [dict get $fit y1] [dict get $fit y2] [dict get $fit error]]
            set crossings [lmap level {0.1 0.5 0.9} {
                near [::jetra::driver::cross [dict get $fit waveform] $level test] [::jetra::driver::cross $waveform $level test] 1e-6
            }]
            list [sound $fit] [expr {abs([dict get $fit error]) <= 1e-20}] {*}$crossings
        }
    } {{{} 1 1 1 1} {{} 1 1 1 1}}

    test reduce-leading {the leading terms are the two time constants of most area, not of the largest coefficients, in both orders of the terms, and none are given for one time constant or two within the ratio} {
        set found {}
        foreach waveform {{{1.5 4e-12 0} {-0.8 1e-15 0} {0.3 1e-12 0}} {{0.3 1e-12 0} {-0.8 1e-15 0} {1.5 4e-12 0}}} {
            set shape [::jetra::reduce::parse $waveform test]
            lassign [::jetra::reduce::leading $shape] a z
            lappend found [format %.6g [expr {exp($a) * [dict get $shape scale]}]] [format %.6g [expr {exp($z) * [dict get $shape scale]}]]
        }
        list {*}$found [::jetra::reduce::leading [::jetra::reduce::parse {{1.0 4e-12 0}} test]] \
            [::jetra::reduce::leading [::jetra::reduce::parse {{0.5 4e-12 0} {0.5 3.97e-12 0}} test]]
    } {4e-12 1e-12 4e-12 1e-12 {} {}}

    puts "reduce: growth and rounding"

    # Responses of R1 54.0696 ohm, C1 5.50287 fF, R2 122.503 ohm,
    # C2 2.95828 fF to 0.483155 (1 - exp(-t/5.57321 ps))
    # + 0.516845 (1 - exp(-t/0.0892391 ps)), and of R1 425.469 ohm,
    # C1 2.36956 fF, R2 113.577 ohm, C2 1.74589 fF to
    # 1.07233 (1 - exp(-t/37.5629 ps)) - 0.0723277 (1 - exp(-t/3.99224 ps)),
    # from the same seeded search
    variable smooth {
        {0.5275104015191999 5.573210824891701e-12 0} {-0.03842990181503504 6.553560071612248e-13 0}
        {-0.005925011722001906 1.6453182130381083e-13 0} {-0.2955763216239558 8.923907668588676e-14 0}
        {0.35711807139399243 6.553560071612248e-13 0} {0.4553027622478005 1.6453182130381083e-13 0}
    }
    variable small {
        {1.1248822159256777 3.756286232316091e-11 0} {-0.05239353262265346 1.840679968592642e-12 0}
        {-0.00016100452559452644 1.086084037132566e-13 0} {-0.13110554393497298 3.992239632755883e-12 0}
        {0.058673133431581696 1.840679968592642e-12 0} {0.00010473172596141496 1.086084037132566e-13 0}
    }

    # Under the earlier Newton in x1, y1 and y2, E of the first grew by an
    # ulp in its last step and E of the second by more than 1e-9 of itself
    # within the rounding floor. Newton in the two time constants lowers E
    # at every step of both.
    test reduce-smooth {the smooth case and the case with E small both fit by Newton from the guess, with E falling at every step} {
        lmap waveform [list $smooth $small] {
            set fit [::jetra::reduce::fit $waveform "test net, node n1"]
            set shape [::jetra::reduce::parse $waveform "test net, node n1"]
            set errors [dict get [::jetra::reduce::newton $shape [::jetra::reduce::guess $shape]] errors]
            set falling [expr {[lsort -real -decreasing $errors] eq $errors}]
            puts [format "reduce:   %s after %d steps, E %.6g s" [dict get $fit method] [dict get $fit newton_steps] [dict get $fit error]]
            list [dict get $fit method] [sound $fit] $falling
        }
    } {{newton {} 1} {newton {} 1}}

    test reduce-growth-share {E that grows by 2e-9 of itself is growth, and by 5e-10 is not} {
        list [::jetra::reduce::grows 1.0 1.000000002 0.0] [::jetra::reduce::grows 1.0 1.0000000005 0.0] \
            [::jetra::reduce::grows 3e-5 [expr {3e-5 * 1.000000002}] 0.0] [::jetra::reduce::grows 3e-5 [expr {3e-5 * 1.0000000005}] 0.0] \
            [::jetra::reduce::grows 1.0 0.5 0.0]
    } {1 0 1 0 0}

    test reduce-growth-floor {the rounding floor lets through growth below it and no more} {
        list [::jetra::reduce::grows 1e-14 3e-14 5e-14] [::jetra::reduce::grows 1e-14 7e-14 5e-14]
    } {0 1}

    test reduce-growth {a Newton step whose E grows by 2e-9 of E is refused, and one whose E grows within the rounding of the sums is taken} -body {
        set shape [::jetra::reduce::parse $smooth "test net, node n1"]
        set start [::jetra::reduce::guess $shape]
        set run [::jetra::reduce::newton $shape $start]
        set ::jetra::reduce::growth -1.0
        set ::jetra::reduce::rounding 0.0
        set refused [::jetra::reduce::newton $shape $start]
        list [dict get $run outcome] [dict get $refused outcome]
    } -cleanup {
        set ::jetra::reduce::growth 1e-9
        set ::jetra::reduce::rounding 1e-15
    } -result {converged grew}

    puts "reduce: limits and garbled input"

    test reduce-newton-count {Newton from the guess on the smooth case converges with its count at the steps it needs, and with one fewer it ends at the count} -body {
        set shape [::jetra::reduce::parse $smooth "test net, node n1"]
        set start [::jetra::reduce::guess $shape]
        set needed [dict get [::jetra::reduce::newton $shape $start] steps]
        set ::jetra::reduce::newton_limit $needed
        set enough [dict get [::jetra::reduce::newton $shape $start] outcome]
        set ::jetra::reduce::newton_limit [expr {$needed - 1}]
        set short [dict get [::jetra::reduce::newton $shape $start] outcome]
        list [expr {$needed >= 3}] $enough $short
    } -cleanup {
        set ::jetra::reduce::newton_limit 50
    } -result {1 converged count}

    test reduce-fit-count {with a count of one step for every run, the saddle case fits nowhere and fails with the place} -body {
        set ::jetra::reduce::newton_limit 1
        ::jetra::reduce::fit $saddle "test net, node n1"
    } -cleanup {
        set ::jetra::reduce::newton_limit 50
    } -returnCodes error -match glob -result {test net, node n1: no fit ends at a minimum, and Newton from the guess ends count after 1 steps at *}

    test reduce-halving-count {a descent whose line search needs its most halvings converges with the count at that number, and with one fewer it stalls} -body {
        set shape [::jetra::reduce::parse [lindex $shapes 1] "test net, node n1"]
        set start {0.0 -0.01}
        set run [::jetra::reduce::descend $shape $start]
        set needed [dict get $run halvings]
        puts "reduce:   the descent needs $needed halvings in one line search"
        set ::jetra::reduce::halving_limit [expr {$needed + 1}]
        set enough [dict get [::jetra::reduce::descend $shape $start] outcome]
        set ::jetra::reduce::halving_limit $needed
        set short [dict get [::jetra::reduce::descend $shape $start] outcome]
        list [expr {$needed >= 1}] [dict get $run outcome] $enough $short
    } -cleanup {
        set ::jetra::reduce::halving_limit 60
    } -result {1 converged converged stalled}

    test reduce-final-value {a final value of 1.1 fails with the place} -body {
        ::jetra::reduce::fit {{1.1 1e-12 0}} "test net, node n1"
    } -returnCodes error -result {test net, node n1: the final value is 1.1, not 1}

    test reduce-final-value-near {a final value 2e-6 off 1 fails, and one 5e-7 off fits} -body {
        list [catch {::jetra::reduce::fit {{0.5 2e-12 0} {0.500002 1e-12 0}} "test net, node n1"} message] $message \
            [dict get [::jetra::reduce::fit {{0.5 2e-12 0} {0.5000005 1e-12 0}} "test net, node n1"] method]
    } -match glob -result {1 {test net, node n1: the final value is 1.00000*, not 1} *}

    test reduce-negative-tau {a negative time constant fails with the place} -body {
        ::jetra::reduce::fit {{0.5 2e-12 0} {0.5 -1e-12 0}} "test net, node n1"
    } -returnCodes error -result {test net, node n1: the term "0.5 -1e-12 0" has a negative time constant}

    test reduce-not-numeric {a term that is not numeric fails with the place} -body {
        ::jetra::reduce::fit {{0.5 2e-12 0} {0.5 abc 0}} "test net, node n1"
    } -returnCodes error -result {test net, node n1: the term "0.5 abc 0" holds "abc", which is not a finite number}

    test reduce-not-finite {a term that is not finite fails with the place} -body {
        ::jetra::reduce::fit {{0.5 2e-12 0} {0.5 NaN 0}} "test net, node n1"
    } -returnCodes error -result {test net, node n1: the term "0.5 NaN 0" holds "NaN", which is not a finite number}

    test reduce-infinite {an infinite time constant fails with the place} -body {
        ::jetra::reduce::fit {{0.5 2e-12 0} {0.5 Inf 0}} "test net, node n1"
    } -returnCodes error -result {test net, node n1: the term "0.5 Inf 0" holds "Inf", which is not a finite number}

    test reduce-not-list {a waveform with an unbalanced brace is not a list and fails with the place} -body {
        ::jetra::reduce::fit "\{0.5 2e-12 0\} \{0.5 1e-12 0" "test net, node n1"
    } -returnCodes error -match glob -result {test net, node n1: the waveform "*0.5 1e-12 0" is not a list}

    test reduce-empty {an empty waveform fails with the place} -body {
        ::jetra::reduce::fit {} "test net, node n1"
    } -returnCodes error -result {test net, node n1: the waveform has no terms}

    test reduce-short-term {a term of two numbers fails with the place} -body {
        ::jetra::reduce::fit {{1 1e-12}} "test net, node n1"
    } -returnCodes error -result {test net, node n1: the term "1 1e-12" is not {a tau power}}

    test reduce-power {a power of 2 fails with the place} -body {
        ::jetra::reduce::fit {{1 1e-12 2}} "test net, node n1"
    } -returnCodes error -result {test net, node n1: the term "1 1e-12 2" has the power "2", not 0 or 1}

    test reduce-power-step {a power of 1 with no time constant fails with the place} -body {
        ::jetra::reduce::fit {{0.5 0 1} {0.5 1e-12 0}} "test net, node n1"
    } -returnCodes error -result {test net, node n1: the term "0.5 0 1" has the power 1 and no time constant}

    test reduce-step-only {a step has no time constant to fit and fails with the place} -body {
        ::jetra::reduce::fit {{0.5 0 0} {0.5 0 0}} "test net, node n1"
    } -returnCodes error -result {test net, node n1: the waveform has no time constant to fit}
}

namespace delete ::test::reduce
