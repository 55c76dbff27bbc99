# Two-exponential reduction: the closed-form error, Newton, the bisection
# fallback and their limits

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
    # 1.01 y2 (1.01 y2 within rounding on the bound), y2 > 0, and E at the
    # result not above E at the guess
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
        if {!($error <= $guess_error)} {
            lappend misses "E $error above $guess_error at the guess"
        }
        return $misses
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

    test reduce-profile {the bisection's one-pass E, slopes and size, and the scan's E, match those of the full evaluation at the best x1} {
        set misses {}
        foreach waveform $shapes {
            set shape [::jetra::reduce::parse $waveform "test net, node n1"]
            foreach point {{0.9 0.3} {1.0 0.99} {0.5 0.01}} {
                lassign $point y1 y2
                set at [::jetra::reduce::across $shape $y1 $y2 {}]
                set scan [lindex [::jetra::reduce::sweep $shape $y1 [list $y2]] 0]
                set state [::jetra::reduce::evaluate $shape [dict get $at x] $y1 $y2]
                set error [dict get $state error]
                lassign [dict get $state gradient] gx h1 h2
                if {![near [dict get $at error] $error 1e-9] || ![near $scan $error 1e-9]
                        || ![near [dict get $at g1] $h1 1e-9] || ![near [dict get $at g2] $h2 1e-9]
                        || ![near [dict get $at size] [dict get $state size] 1e-9]
                        || abs($gx) > 1e-12 * (abs($h1) + abs($h2))} {
                    lappend misses [list $waveform $point]
                }
            }
        }
        set misses
    } {}

    puts "reduce: three equal time constants"

    # The leaf RC = tr driven by 1 - exp(-t/tr) gives 1 - (1 + t/tr) exp(-t/tr),
    # a double pole. Three equal poles give a t^2 term, which no term of
    # power 0 or 1 can write, so three poles within 1e-3 of 1 ps stand in.
    variable double {{1 1e-12 0} {-1 1e-12 1}}
    variable triple [poles {0.999e-12 1e-12 1.001e-12}]
    variable wider [poles {0.99e-12 1e-12 1.01e-12}]

    test reduce-double-pole-guess {a response with one time constant puts the guess on the bound, centred on it} {
        lassign [::jetra::reduce::guess [::jetra::reduce::parse $double "test net, node n1"]] -> y1 y2
        list [near [expr {$y1 / $y2}] 1.01 1e-14] [near [expr {sqrt($y1 * $y2)}] 1.0 1e-14]
    } {1 1}

    test reduce-double-pole {the double pole fits at the bound y1 = 1.01 y2} {
        set fit [::jetra::reduce::fit $double "test net, node n1"]
        puts "reduce:   [dict get $fit method], x1 [dict get $fit x1], y1 [dict get $fit y1] s, y2 [dict get $fit y2] s"
        list [dict get $fit bound] [sound $fit]
    } {1 {}}

    test reduce-three-poles {three poles within 1e-3 fit at the bound, within 1e-4 of the fit to three poles within 1e-2} {
        set close [::jetra::reduce::fit $triple "test net, node n1"]
        set far [::jetra::reduce::fit $wider "test net, node n1"]
        puts "reduce:   [dict get $close method], x1 [dict get $close x1], y1 [dict get $close y1] s, y2 [dict get $close y2] s"
        list [dict get $close bound] [dict get $far bound] [sound $close] [sound $far] \
            [lmap key {x1 y1 y2} {near [dict get $close $key] [dict get $far $key] 1e-4}]
    } {1 1 {} {} {1 1 1}}

    test reduce-bound-minimum {at the double pole's fit, the Hessian in x1 and the common scale is positive definite and the bound holds E back} {
        set fit [::jetra::reduce::fit $double "test net, node n1"]
        set shape [::jetra::reduce::parse $double "test net, node n1"]
        set state [::jetra::reduce::evaluate $shape [dict get $fit x1] [expr {[dict get $fit y1] / 1e-12}] [expr {[dict get $fit y2] / 1e-12}]]
        list [::jetra::reduce::minimum $state 1] [expr {[lindex [dict get $state gradient] 2] < 0.0}] \
            [expr {[lindex [dict get $state gradient] 1] > 0.0}]
    } {1 1 1}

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

    test reduce-saddle-newton {Newton converges to a point whose Hessian is not positive definite and where E falls both ways along y2} {
        set shape [::jetra::reduce::parse $saddle "test net, node n1"]
        set run [::jetra::reduce::newton $shape [::jetra::reduce::guess $shape]]
        lassign [dict get $run point] x1 y1 y2
        set scale [dict get $shape scale]
        set at [::jetra::reduce::misfit $saddle $x1 [expr {$y1 * $scale}] [expr {$y2 * $scale}] "test net, node n1"]
        set falls [lmap factor {0.99 1.01} {
            expr {[::jetra::reduce::misfit $saddle $x1 [expr {$y1 * $scale}] [expr {$y2 * $scale * $factor}] "test net, node n1"] < $at}
        }]
        puts [format "reduce:   Newton ends after %d steps at x1 %.6g, y1 %.6g s, y2 %.6g s with E %.6g s" \
            [dict get $run steps] $x1 [expr {$y1 * $scale}] [expr {$y2 * $scale}] $at]
        list [dict get $run outcome] [::jetra::reduce::definite [dict get $run state hessian]] $falls
    } {converged 0 {1 1}}

    test reduce-saddle-fallback {the fit of the saddle case falls back to the bisection, which ends below the saddle's E} {
        set shape [::jetra::reduce::parse $saddle "test net, node n1"]
        set run [::jetra::reduce::newton $shape [::jetra::reduce::guess $shape]]
        set fit [::jetra::reduce::fit $saddle "test net, node n1"]
        puts [format "reduce:   %s after %d steps, x1 %.6g, y1 %.6g s, y2 %.6g s, E %.6g s, bound %d" [dict get $fit method] \
            [dict get $fit bisection_steps] [dict get $fit x1] [dict get $fit y1] [dict get $fit y2] [dict get $fit error] [dict get $fit bound]]
        list [dict get $fit method] [sound $fit] \
            [expr {[dict get $fit error] < [dict get $run state error] * [dict get $shape scale]}]
    } {bisection {} 1}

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
        lmap key {method x1 y1 x2 bound} {dict get $fit $key}
    } {exact 1.0 2e-12 0.0 0}

    variable realistic [list \
        [respond {{0.5 15e-12 0} {0.5 15e-12 0}} 200 20e-15 150 10e-15] \
        [respond {{0.8 20e-12 0} {0.2 4e-12 0}} 300 15e-15 500 30e-15] \
        [respond {{1.3 8e-12 0} {-0.3 2e-12 0}} 50 40e-15 400 8e-15] \
        [leaf {{0.6 10e-12 0} {0.4 3e-12 0}} 1000 5e-15]]

    test reduce-realistic {fits of network responses pass every check, and the reversed terms give the same fit} {
        set misses {}
        foreach waveform $realistic {
            set fit [::jetra::reduce::fit $waveform "test net, node n1"]
            set reversed [::jetra::reduce::fit [lreverse $waveform] "test net, node n1"]
            puts [format "reduce:   %s, x1 %.6g, y1 %.6g s, y2 %.6g s, E %.4g s from %.4g s at the guess" [dict get $fit method] \
                [dict get $fit x1] [dict get $fit y1] [dict get $fit y2] [dict get $fit error] [dict get $fit guess_error]]
            lappend misses {*}[sound $fit] {*}[sound $reversed]
            foreach key {x1 y1 y2} {
                if {![near [dict get $fit $key] [dict get $reversed $key] 1e-9]} {
                    lappend misses "$key [dict get $fit $key] reversed [dict get $reversed $key]"
                }
            }
            if {!([dict get $fit error] < [dict get $fit guess_error])} {
                lappend misses "E [dict get $fit error] not below [dict get $fit guess_error]"
            }
        }
        set misses
    } {}

    test reduce-fallback-triggers {a Newton step that makes E grow or leaves the feasible region sends the fit to the bisection} {
        lmap waveform [list [lindex $realistic 0] [lindex $realistic 2] $double] {
            set shape [::jetra::reduce::parse $waveform "test net, node n1"]
            set run [::jetra::reduce::newton $shape [::jetra::reduce::guess $shape]]
            set fit [::jetra::reduce::fit $waveform "test net, node n1"]
            list [dict get $run outcome] [dict get $fit method] [expr {[dict get $run steps] == [dict get $fit newton_steps]}]
        }
    } {{grew bisection 1} {left bisection 1} {left bisection 1}}

    # A 58.56 ps source into R1 10.77 ohm, C1 4.3 fF, R2 16.71 ohm and
    # C2 1.63 fF leaves x2 near -1e-3, where the Hessian is ill-conditioned
    # and rounding in the gradient keeps Newton's steps from settling
    test reduce-newton-decrement {Newton on a slow input into a small net converges by its predicted decrease} {
        set fit [::jetra::reduce::fit [respond {{0.5 58.56e-12 0} {0.5 58.56e-12 0}} 10.77 4.3e-15 16.71 1.63e-15] "test net, node n1"]
        puts [format "reduce:   %s after %d steps, x2 %.6g" [dict get $fit method] [dict get $fit newton_steps] [dict get $fit x2]]
        list [dict get $fit method] [sound $fit]
    } {newton {}}

    test reduce-stationary {the bisection's end point passes the stationary test, and a point 5 % off in y1 with x1 at its best fails it} {
        set waveform [lindex $realistic 0]
        set shape [::jetra::reduce::parse $waveform "test net, node n1"]
        set scale [dict get $shape scale]
        set fit [::jetra::reduce::fit $waveform "test net, node n1"]
        set y1 [expr {[dict get $fit y1] / $scale}]
        set y2 [expr {[dict get $fit y2] / $scale}]
        lmap factor {1.0 1.05} {
            set point [list [::jetra::reduce::best $shape [expr {$y1 * $factor}] $y2] [expr {$y1 * $factor}] $y2]
            ::jetra::reduce::stationary [::jetra::reduce::evaluate $shape {*}$point] $point 0
        }
    } {1 0}

    puts "reduce: the bisection's scans and ends"

    # A stub term of coefficient a and time constant 1e-15 s beside terms at
    # 4 ps and 1 ps has a norm of 1.02e-3 of the norm of u at a = 0.052 and
    # of 0.98e-3 at a = 0.0498
    test reduce-span-share {a stub term with a norm just above 1e-3 of the norm of u sets the start scan's range, and one just below does not} {
        lmap a {0.052 0.0498} {
            set waveform [list {0.7 4e-12 0} [list [expr {0.3 - $a}] 1e-12 0] [list $a 1e-15 0]]
            ::jetra::reduce::span [::jetra::reduce::parse $waveform "test net, node n1"]
        }
    } {{0.00025 1.0} {0.25 1.0}}

    # The response of R1 182.467 ohm, C1 5.28078 fF, R2 24.2092 ohm and
    # C2 37.3142 fF to 0.269277 (1 - exp(-t/3.03901 ps))
    # + 0.730723 (1 - exp(-t/0.157158 ps)), from a seeded probe of the
    # bisection, has two basins in y2 at y1 = 1.0194625 of its largest time
    # constant, 0.0074 and the bound
    variable basins [respond [list {0.2692772622542815 3.0390118403152703e-12} [list [expr {1.0 - 0.2692772622542815}] 1.571577744335264e-13]] \
        182.4669408672924 5.280778144838161e-15 24.209241947664847 3.731417007316938e-14]

    test reduce-decades {the inner loop reaches the lower of two basins in y2 through the decade values, and from a hint in the other with its window alone it stays there} {
        set shape [::jetra::reduce::parse $basins "test net, node n1"]
        set values [::jetra::reduce::ladder 1e-4 100.0]
        set ends [lmap points [list [::jetra::reduce::decades $values] {}] {
            ::jetra::reduce::inner $shape 1.0194625 1e-4 $points 0.912478 0.072 0.0 "test net, node n1"
        }]
        foreach end $ends {
            puts [format "reduce:   y2 %.6g, E %.6g, bound %d" [dict get $end y2] [dict get $end error] [dict get $end bound]]
        }
        lassign $ends far near
        list [expr {abs([dict get $far y2] - 0.0074) < 1e-4}] [dict get $near bound] \
            [expr {[dict get $far error] < [dict get $near error]}]
    } {1 1 1}

    # The response at node net:21 of the committed case thesis018/s23_448436
    # to a rising step with the pi model is close to one exponential. Its
    # best fit lies in a basin at y1 near the largest time constant that is
    # narrower than a grid step, with y2 far below the smallest time
    # constant.
    variable single {
        {1.0112108247698237 1.0372407260638833e-13 0} {0.052756555703402326 1.1406877004343105e-14 0}
        {-0.03259196948471532 3.0453639036085306e-14 0} {-0.0313754109885106 2.358378076739041e-15 0}
    }

    test reduce-restart {a response close to one exponential whose walk from the start scan ends above the guess starts again from the guess and fits below it} {
        set shape [::jetra::reduce::parse $single "test net, node n1"]
        set taus [dict get $shape taus]
        set values [::jetra::reduce::ladder [expr {[lindex $taus 0] / 100.0}] [expr {[lindex $taus end] * 100.0}]]
        set decades [::jetra::reduce::decades $values]
        set scan [::jetra::reduce::descend $shape $values $decades [::jetra::reduce::scan $shape $decades] "test net, node n1"]
        set guess [::jetra::reduce::evaluate $shape {*}[::jetra::reduce::guess $shape]]
        set fit [::jetra::reduce::fit $single "test net, node n1"]
        puts [format "reduce:   E %.6g at the end of the walk from the grid, %.6g at the guess and %.6g at the fit, of the largest time constant" \
            [dict get $scan end error] [dict get $guess error] [expr {[dict get $fit error] / [dict get $shape scale]}]]
        list [expr {[dict get $scan end error] > [dict get $guess error]}] [dict get $fit method] [sound $fit] \
            [expr {[dict get $fit error] < [dict get $fit guess_error]}]
    } {1 bisection {} 1}

    # The responses at node net:2 of the committed case thesis018/s05_171271
    # falling and at node net:15 of thesis018/s20_432598 rising, to the
    # driver's source with the pi model. Both fit near the bound with x1 of
    # 19 and 102, where y1 and y2 trade off along a narrow valley.
    variable valley {
        {19.22130480911875 3.49707623691525e-10 0} {-18.221630371797946 3.312568662741602e-10 0}
        {0.0003236720665942272 7.668778606113133e-12 0} {1.8906126044229699e-6 1.3311176008787218e-12 0}
    }
    variable edge {
        {102.73256401609973 9.40171525925089e-10 0} {-101.7325745810216 9.308628969555334e-10 0}
        {8.676940868319882e-6 1.1186025896365106e-12 0} {1.8879810185119805e-6 1.7673468470848937e-13 0}
    }

    test reduce-valley-floor {in a narrow valley the inner loop halves on below the width until dE/dy1 has one sign, and with its floor at the width E ends 1e-5 of itself higher} -body {
        set fit [::jetra::reduce::fit $valley "test net, node n1"]
        set ::jetra::reduce::floor 1e-7
        set coarse [::jetra::reduce::fit $valley "test net, node n1"]
        puts [format "reduce:   E %.10g s, with the floor at the width %.10g s" [dict get $fit error] [dict get $coarse error]]
        list [dict get $fit method] [sound $fit] [expr {[dict get $coarse error] > [dict get $fit error] * (1.0 + 1e-5)}]
    } -cleanup {
        set ::jetra::reduce::floor 1e-12
    } -result {bisection {} 1}

    test reduce-valley-bound {an end off the bound in a valley along it, which is not stationary, is followed along the bound, and with a window of no grid steps it is not and the fit fails with the place} -body {
        set fit [::jetra::reduce::fit $edge "test net, node n1"]
        set ::jetra::reduce::window 0
        list [dict get $fit method] [dict get $fit bound] [sound $fit] [catch {::jetra::reduce::fit $edge "test net, node n1"} message] $message
    } -cleanup {
        set ::jetra::reduce::window 3
    } -match glob -result {bisection 1 {} 1 {test net, node n1: the bisection ends at * which is not a minimum}}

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

    test reduce-close-poles {two close poles with opposite coefficients near 65, where the bisection ends on a valley that is no minimum, fit from the response's own leading terms to E at the rounding, with the response's 10%, 50% and 90% crossings} {
        lmap waveform $close_poles {
            set fit [::jetra::reduce::fit $waveform "test net, node n1"]
            puts [format "reduce:   %s, x1 %.6g, y1 %.6g s, y2 %.6g s, E %.3g s" [dict get $fit method] \
                [dict get $fit x1] [dict get $fit y1] [dict get $fit y2] [dict get $fit error]]
            set crossings [lmap level {0.1 0.5 0.9} {
                near [::jetra::driver::cross [dict get $fit waveform] $level test] [::jetra::driver::cross $waveform $level test] 1e-6
            }]
            list [dict get $fit method] [sound $fit] [expr {abs([dict get $fit error]) <= 1e-20}] {*}$crossings
        }
    } {{terms {} 1 1 1 1} {terms {} 1 1 1 1}}

    test reduce-leading {the leading terms are the two time constants of most area, not of the largest coefficients, in both orders of the terms, and none are given for one time constant or two within the ratio} {
        set found {}
        foreach waveform {{{1.5 4e-12 0} {-0.8 1e-15 0} {0.3 1e-12 0}} {{0.3 1e-12 0} {-0.8 1e-15 0} {1.5 4e-12 0}}} {
            set shape [::jetra::reduce::parse $waveform test]
            set start [::jetra::reduce::leading $shape]
            lappend found [format %.6g [expr {[lindex $start 1] * [dict get $shape scale]}]] \
                [format %.6g [expr {[lindex $start 2] * [dict get $shape scale]}]]
        }
        list {*}$found [::jetra::reduce::leading [::jetra::reduce::parse {{1.0 4e-12 0}} test]] \
            [::jetra::reduce::leading [::jetra::reduce::parse {{0.5 4e-12 0} {0.5 3.97e-12 0}} test]]
    } {4e-12 1e-12 4e-12 1e-12 {} {}}

    puts "reduce: the growth rule"

    test reduce-growth-share {E that grows by 2e-9 of itself falls back, and by 5e-10 does not} {
        list [::jetra::reduce::grows 1.0 1.000000002] [::jetra::reduce::grows 1.0 1.0000000005] \
            [::jetra::reduce::grows 3e-5 [expr {3e-5 * 1.000000002}]] [::jetra::reduce::grows 3e-5 [expr {3e-5 * 1.0000000005}]] \
            [::jetra::reduce::grows 1.0 0.5]
    } {1 0 1 0 0}

    test reduce-growth-floor {the rounding floor lets through growth below it and no more} {
        list [::jetra::reduce::grows 1e-14 3e-14 5e-14] [::jetra::reduce::grows 1e-14 7e-14 5e-14]
    } {0 1}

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

    # Give the largest growth of E from one Newton step to the next, as a
    # share of E, over the run from the guess
    proc growth {waveform} {
        set shape [::jetra::reduce::parse $waveform "test net, node n1"]
        set errors [dict get [::jetra::reduce::newton $shape [::jetra::reduce::guess $shape]] errors]
        set largest -Inf
        foreach old [lrange $errors 0 end-1] new [lrange $errors 1 end] {
            set largest [expr {max($largest, ($new - $old) / $old)}]
        }
        return $largest
    }

    test reduce-growth-ulp {an ulp-level growth of E in Newton's last step does not send a smooth case to the fallback} {
        set share [growth $smooth]
        set fit [::jetra::reduce::fit $smooth "test net, node n1"]
        puts [format "reduce:   E grows by %.3g of itself, %s after %d steps" $share [dict get $fit method] [dict get $fit newton_steps]]
        list [expr {$share > 0.0 && $share < 1e-9}] [dict get $fit method] [sound $fit]
    } {1 newton {}}

    test reduce-growth-rounding {a growth of E past 1e-9 of itself but within the rounding floor does not send a fit with E small to the fallback} {
        set share [growth $small]
        set fit [::jetra::reduce::fit $small "test net, node n1"]
        puts [format "reduce:   E grows by %.3g of itself, %s after %d steps" $share [dict get $fit method] [dict get $fit newton_steps]]
        list [expr {$share > 1e-9}] [dict get $fit method] [sound $fit]
    } {1 newton {}}

    puts "reduce: limits and garbled input"

    # The smooth case needs 7 Newton steps, and the saddle case's longest
    # bisection loop needs 22 halvings, from a grid step of 10^(1/8) down to
    # the width of 1e-7 in log y
    test reduce-newton-count {Newton with a count of 7 fits the smooth case, and with 6 it fails with the place and the count} -body {
        set ::jetra::reduce::newton_limit 7
        set fit [::jetra::reduce::fit $smooth "test net, node n1"]
        set ::jetra::reduce::newton_limit 6
        list [dict get $fit newton_steps] [catch {::jetra::reduce::fit $smooth "test net, node n1"} message] $message
    } -cleanup {
        set ::jetra::reduce::newton_limit 50
    } -result {7 1 {test net, node n1: Newton reached its count of 6 steps without settling}}

    test reduce-bisection-count {the bisection with a count of 22 fits the saddle case, and with 21 it fails with the place and the count} -body {
        set ::jetra::reduce::bisection_limit 22
        set fit [::jetra::reduce::fit $saddle "test net, node n1"]
        set ::jetra::reduce::bisection_limit 21
        list [dict get $fit method] [catch {::jetra::reduce::fit $saddle "test net, node n1"} message] $message
    } -cleanup {
        set ::jetra::reduce::bisection_limit 200
    } -match glob -result {bisection 1 {test net, node n1: the bisection for * reached its count of 21 steps *}}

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

    test reduce-step-only {a step has no time constant to fit and fails with the place} -body {
        ::jetra::reduce::fit {{0.5 0 0} {0.5 0 0}} "test net, node n1"
    } -returnCodes error -result {test net, node n1: the waveform has no time constant to fit}

    # The best fit of a step part wants y2 at 0, which is no time constant
    test reduce-step-part {a step part of the waveform fails with the place, at the end of the bisection's range} -body {
        ::jetra::reduce::fit {{0.3 0 0} {0.7 1e-12 0}} "test net, node n1"
    } -returnCodes error -match glob -result {test net, node n1: the bisection ends after * steps with y2 held at * of the largest time constant, the end of its range}
}

namespace delete ::test::reduce
