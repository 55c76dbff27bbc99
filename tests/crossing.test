# Crossings of two-exponential waveforms

namespace eval ::test::crossing {
    namespace import ::tcltest::test

    # Give a value's relative difference from a reference
    proc relative {value reference} {
        return [expr {abs($value - $reference) / abs($reference)}]
    }

    # Give the crossing time of a waveform at a level
    proc crossing {waveform level} {
        return [dict get [::jetra::crossing::find $waveform $level "net7, node sink3:A"] time]
    }

    # Give a waveform's value at time t
    proc value {waveform t} {
        set sum 0.0
        foreach term $waveform {
            lassign $term a tau
            set sum [expr {$sum + $a * (1.0 - exp(-$t / $tau))}]
        }
        return $sum
    }

    # Give the time at which a waveform that is monotonic from low to high
    # crosses a level, by 200 halvings
    proc bisect {waveform level low high} {
        set below [expr {[value $waveform $low] < $level}]
        for {set k 0} {$k < 200} {incr k} {
            set middle [expr {($low + $high) / 2.0}]
            if {([value $waveform $middle] < $level) == $below} {
                set low $middle
            } else {
                set high $middle
            }
        }
        return $low
    }

    # Give the time at which two terms of opposite sign turn
    proc turn {waveform} {
        lassign $waveform first second
        lassign $first a1 tau1
        lassign $second a2 tau2
        return [expr {log(-($a2 * $tau1) / ($a1 * $tau2)) / (1.0 / $tau2 - 1.0 / $tau1)}]
    }

    puts "crossing: one exponential at 50%, 10% and 90%"

    test crossing-one-exponential {one exponential crosses 50%, 10% and 90% at tr ln 2, tr ln(10/9) and tr ln 10} {
        set tr 37e-12
        set waveform [list [list 0.5 $tr 0] [list 0.5 $tr 0]]
        set misses {}
        foreach level {0.5 0.1 0.9} expected [list [expr {$tr * log(2.0)}] [expr {$tr * log(10.0 / 9.0)}] [expr {$tr * log(10.0)}]] {
            set time [crossing $waveform $level]
            if {[relative $time $expected] > 1e-12} {
                lappend misses "$level: $time against $expected"
            }
        }
        set misses
    } {}

    test crossing-near-final {a level just below the final value is crossed where the slow term gives it} {
        set tr 20e-12
        set level [expr {1.0 - 1e-9}]
        set time [crossing [list [list 0.5 $tr 0] [list 0.5 $tr 0]] $level]
        expr {[relative $time [expr {$tr * log(1e9)}]] < 1e-6}
    } 1

    test crossing-above-final {a level just above the final value fails with the node named} -body {
        crossing {{0.6 50e-12 0} {0.4 10e-12 0}} [expr {1.0 + 1e-9}]
    } -returnCodes error -result {net7, node sink3:A: the waveform never crosses 1}

    test crossing-never {a waveform that never crosses a level below its start fails with the node named} -body {
        crossing {{0.6 50e-12 0} {0.4 10e-12 0}} -0.25
    } -returnCodes error -result {net7, node sink3:A: the waveform never crosses -0.25}

    puts "crossing: two exponentials in both orders, and a waveform that dips first"

    test crossing-orders {two exponentials give the same crossings in both orders} {
        set forward {{0.7 100e-12 0} {0.3 20e-12 0}}
        set backward {{0.3 20e-12 0} {0.7 100e-12 0}}
        set misses {}
        foreach level {0.1 0.2 0.5 0.8 0.9} {
            set first [crossing $forward $level]
            set second [crossing $backward $level]
            if {$first != $second} {
                lappend misses "$level: $first against $second"
            }
        }
        set misses
    } {}

    test crossing-against-bisection {two exponentials cross where a bisection of the waveform puts it} {
        set waveform {{0.7 100e-12 0} {0.3 20e-12 0}}
        set misses {}
        foreach level {0.1 0.2 0.5 0.8 0.9} {
            set low 0.0
            set high 1e-9
            for {set k 0} {$k < 200} {incr k} {
                set middle [expr {($low + $high) / 2.0}]
                set value [expr {0.7 * (1.0 - exp(-$middle / 100e-12)) + 0.3 * (1.0 - exp(-$middle / 20e-12))}]
                if {$value < $level} {
                    set low $middle
                } else {
                    set high $middle
                }
            }
            if {[relative [crossing $waveform $level] $low] > 1e-12} {
                lappend misses "$level: [crossing $waveform $level] against $low"
            }
        }
        set misses
    } {}

    # A negative fast term makes the waveform dip below zero before it
    # rises, so the level is crossed on the second monotonic piece only.
    test crossing-dip {a waveform that dips below zero first crosses on its rising piece} {
        set waveform {{1.5 100e-12 0} {-0.5 10e-12 0}}
        set time [crossing $waveform 0.5]
        set value [expr {1.5 * (1.0 - exp(-$time / 100e-12)) - 0.5 * (1.0 - exp(-$time / 10e-12))}]
        list [expr {abs($value - 0.5) < 1e-12}] [expr {$time > 0.0}]
    } {1 1}

    puts "crossing: a waveform that overshoots, and close time constants of opposite sign"

    # The slow term is negative, so the waveform passes 0.5 near 1.7 ns,
    # rises past 1 and turns back only near 253 ns, where it is flat at 1
    # to the rounding.
    test crossing-overshoot {a waveform that overshoots crosses on its rising piece, where a bisection up to its turn puts it} {
        set waveform {{-0.5732877216800024 2.4834444386022635e-9 0} {1.5732877216800025 2.4588558798042214e-9 0}}
        set turn [turn $waveform]
        set misses {}
        foreach level {0.1 0.2 0.5 0.8 0.9} {
            set reference [bisect $waveform $level 0.0 $turn]
            set time [crossing $waveform $level]
            if {[relative $time $reference] > 1e-9} {
                lappend misses "$level: $time against $reference"
            }
        }
        list [expr {[relative [crossing $waveform 0.5] 1.695e-9] < 1e-3}] $misses
    } {1 {}}

    # Poles 1.6% apart with coefficients of +66 and -65 dip below zero
    # first where the fast term is negative, and overshoot 1 where the
    # slow term is. Each crosses the levels on its rising piece.
    test crossing-close-opposite {two close time constants with opposite coefficients cross where a bisection puts it, whether the waveform dips or overshoots} {
        set shapes {}
        set misses {}
        foreach waveform {{{66.0 51.0e-12 0} {-65.0 50.2e-12 0}} {{-65.0 51.0e-12 0} {66.0 50.2e-12 0}}} {
            set turn [turn $waveform]
            set peak [value $waveform $turn]
            if {$peak < 0.0} {
                lappend shapes dips
                set low $turn
                set high 5e-9
            } else {
                lappend shapes [expr {$peak > 1.0 ? "overshoots" : "stays below 1"}]
                set low 0.0
                set high $turn
            }
            foreach level {0.1 0.2 0.5 0.8 0.9} {
                set reference [bisect $waveform $level $low $high]
                set time [crossing $waveform $level]
                if {[relative $time $reference] > 1e-9} {
                    lappend misses "$waveform at $level: $time against $reference"
                }
            }
        }
        list $shapes $misses
    } {{dips overshoots} {}}

    puts "crossing: the step limit"

    test crossing-step-limit {a limit of one step fails on a crossing that needs more, with the node named} -setup {
        set saved $::jetra::crossing::steps
        set ::jetra::crossing::steps 1
    } -body {
        crossing {{0.7 100e-12 0} {0.3 20e-12 0}} 0.1
    } -cleanup {
        set ::jetra::crossing::steps $saved
    } -returnCodes error -result {net7, node sink3:A: the crossing of 0.1 did not settle in the step limit of 1}

    # Find the least limit at which the 50% crossing settles by trying
    # limits from 1 up. That crossing needs more than one step and no more
    # than eight. One step short of the least limit it must fail, and at
    # that limit it must give the time found under the full limit.
    test crossing-step-limit-exact {a crossing fails one step short of the steps it needs and passes with just enough} -setup {
        set saved $::jetra::crossing::steps
    } -body {
        set waveform {{0.7 100e-12 0} {0.3 20e-12 0}}
        set free [crossing $waveform 0.5]
        set least 1
        set ::jetra::crossing::steps $least
        while {[catch {crossing $waveform 0.5}] && $least < $saved} {
            set ::jetra::crossing::steps [incr least]
        }
        set ::jetra::crossing::steps [expr {$least - 1}]
        set failed [catch {crossing $waveform 0.5} message]
        set named [expr {$message eq "net7, node sink3:A: the crossing of 0.5 did not settle in the step limit of [expr {$least - 1}]"}]
        set ::jetra::crossing::steps $least
        set time [crossing $waveform 0.5]
        list [expr {$least > 1 && $least <= 8}] $failed $named [expr {$time == $free}]
    } -cleanup {
        set ::jetra::crossing::steps $saved
    } -result {1 1 1 1}

    puts "crossing: the quadratic estimate"

    # Quadratic estimate of x1 = 0.7, y1 = 100 ps, x2 = 0.3, y2 = 20 ps at
    # 50%, worked in this comment. The area point is 0.7 * 100 + 0.3 * 20 =
    # 76 ps. There g = 0.7 (1 - e^-0.76) + 0.3 (1 - e^-3.8) = 0.665922,
    # g' = 0.7 e^-0.76 / 100 ps + 0.3 e^-3.8 / 20 ps = 3.60923e9 /s and
    # g'' = -0.7 e^-0.76 / (100 ps)^2 - 0.3 e^-3.8 / (20 ps)^2 = -4.95147e19
    # /s^2. The root of g + g' d + g'' d^2 / 2 = 0.5 nearest to zero is
    # d = -36.7218 ps, so the estimate is 39.2782 ps, against the exact
    # crossing at 41.4854 ps.
    test crossing-estimate {the quadratic estimate and the exact crossing of one waveform match the worked values} {
        set found [::jetra::crossing::find {{0.7 100e-12 0} {0.3 20e-12 0}} 0.5 "net7, node sink3:A"]
        list [format %.5e [dict get $found estimate]] [format %.5e [dict get $found time]]
    } {3.92782e-11 4.14854e-11}

    puts "crossing: garbled inputs"

    test crossing-three-terms {a waveform of three terms fails with the node named} -body {
        crossing {{0.5 10e-12 0} {0.25 20e-12 0} {0.25 30e-12 0}} 0.5
    } -returnCodes error -result {net7, node sink3:A: a crossing needs a waveform of two exponentials, not 3 terms}

    test crossing-sum {coefficients whose sum is far from 1 fail with the node named} -body {
        crossing {{0.6 50e-12 0} {0.5 10e-12 0}} 0.5
    } -returnCodes error -match glob -result {net7, node sink3:A: the waveform's coefficients sum to 1.1*, not 1}

    test crossing-sum-limit {a sum 2e-6 from 1 fails and one 5e-7 from 1 passes} -body {
        set passed [expr {[crossing {{0.6000005 50e-12 0} {0.4 10e-12 0}} 0.5] > 0.0}]
        list $passed [catch {crossing {{0.600002 50e-12 0} {0.4 10e-12 0}} 0.5}]
    } -result {1 1}

    test crossing-tau {a time constant that is not positive fails with the node named} -body {
        crossing {{0.6 0.0 0} {0.4 10e-12 0}} 0.5
    } -returnCodes error -result {net7, node sink3:A: the term '0.6 0.0 0' has a time constant that is not positive}

    test crossing-garbled-term {a term that is not a number fails with the node named} -body {
        crossing {{0.6 x 0} {0.4 10e-12 0}} 0.5
    } -returnCodes error -result {net7, node sink3:A: the term '0.6 x 0' is no exponential {a tau 0}}

    test crossing-power {a term of power 1 fails with the node named} -body {
        crossing {{0.6 50e-12 1} {0.4 10e-12 0}} 0.5
    } -returnCodes error -result {net7, node sink3:A: the term '0.6 50e-12 1' is no exponential {a tau 0}}
}

namespace delete ::test::crossing
