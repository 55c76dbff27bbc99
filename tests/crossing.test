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
