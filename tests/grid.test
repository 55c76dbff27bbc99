# Grids, bilinear interpolation and the splitting rule

namespace eval ::test::grid {
    namespace import ::tcltest::test

    # A table whose corners all differ
    variable index1 {1 2 4}
    variable index2 {10 20 40}
    variable values {{1 2 4} {3 7 5} {6 8 13}}

    test grid-geometric {a geometric grid ends on its limits with a constant ratio} {
        set points [::char::grid::geometric 0.01 1.5 7]
        set ratios {}
        foreach low [lrange $points 0 end-1] high [lrange $points 1 end] {
            lappend ratios [format %.4f [expr {$high / $low}]]
        }
        list [lindex $points 0] [lindex $points end] [llength $points] [lsort -unique $ratios]
    } {0.01 1.5 7 2.3051}

    test grid-geometric-bad {a grid that does not rise fails} -body {
        ::char::grid::geometric 1.5 0.01 7
    } -returnCodes error -match glob -result {*larger last one*}

    test grid-at-points {interpolation at grid points gives the entries} {
        list [::char::grid::bilinear $index1 $index2 $values 1 10] [::char::grid::bilinear $index1 $index2 $values 2 40] [::char::grid::bilinear $index1 $index2 $values 4 40]
    } {1.0 5.0 13.0}

    test grid-off-both-axes {halfway in the first interval of both axes} {
        ::char::grid::bilinear $index1 $index2 $values 1.5 15
    } 3.25

    test grid-last-interval {in the last interval of both axes, off its centre} {
        ::char::grid::bilinear $index1 $index2 $values 3.5 25
    } 8.5625

    test grid-last-interval-second-axis {on a slew point, in the last load interval} {
        ::char::grid::bilinear $index1 $index2 $values 4 30
    } 10.5

    test grid-outside {a point beyond the last slew fails} -body {
        ::char::grid::bilinear $index1 $index2 $values 4.5 20
    } -returnCodes error -match glob -result {*outside the index*}

    test grid-below {a point below the first load fails} -body {
        ::char::grid::bilinear $index1 $index2 $values 2 5
    } -returnCodes error -match glob -result {*outside the index*}

    test grid-short-row {a table row of the wrong length fails} -body {
        ::char::grid::bilinear $index1 $index2 {{1 2 4} {3 7} {6 8 13}} 2 20
    } -returnCodes error -match glob -result {*2 entries for 3 points*}

    test grid-within-share {a miss just past 1% fails, and one just inside passes, either way} {
        list [::char::grid::within 100e-12 101.01e-12 0.01 0.5e-12] [::char::grid::within 100e-12 100.99e-12 0.01 0.5e-12] \
            [::char::grid::within 100e-12 98.99e-12 0.01 0.5e-12] [::char::grid::within 100e-12 99.01e-12 0.01 0.5e-12]
    } {0 1 0 1}

    test grid-within-floor {below 50 ps the 0.5 ps floor decides} {
        list [::char::grid::within 10e-12 10.51e-12 0.01 0.5e-12] [::char::grid::within 10e-12 10.49e-12 0.01 0.5e-12] \
            [::char::grid::within 10e-12 9.49e-12 0.01 0.5e-12] [::char::grid::within 10e-12 9.51e-12 0.01 0.5e-12]
    } {0 1 0 1}

    test grid-checks {a 3 x 3 grid has six slew, six load and four centre checks} {
        set kinds {}
        foreach check [::char::grid::checks $index1 $index2] {
            dict incr kinds [lindex $check 0]
        }
        list [dict get $kinds slew] [dict get $kinds load] [dict get $kinds centre] [lindex [::char::grid::checks $index1 $index2] 2]
    } {6 6 4 {centre 0 0 1.5 15}}

    test grid-refine {splitting inserts the midpoints of the listed intervals} {
        ::char::grid::refine {0.01 0.02 0.04 0.08} {0 2}
    } {0.01 0.015 0.02 0.04 0.06 0.08}

    # Give a bilinear surface with the listed points raised by a share of their value
    proc surface {raised share slew load quantity} {
        set value [expr {(200 + 30 * $slew + 5 * $load + $slew * $load) * 1e-12}]
        if {[list $slew $load] in $raised} {
            set value [expr {$value * (1 + $share)}]
        }
        return $value
    }

    foreach {kind point slews loads} {
        slew {3 20} {1} {}
        load {2 30} {} {1}
    } {
        test grid-split-$kind-past "a $kind check just past 1% splits only its interval" {
            lrange [::char::grid::splits $index1 $index2 [list [namespace current]::surface [list $point] -0.0102] {delay} 0.01 0.5e-12] 0 1
        } [list $slews $loads]

        test grid-split-$kind-inside "a $kind check just inside 1% splits nothing" {
            ::char::grid::splits $index1 $index2 [list [namespace current]::surface [list $point] -0.0098] {delay} 0.01 0.5e-12
        } {{} {} {}}
    }

    test grid-split-centre {a centre that alone misses splits both of its intervals} {
        lrange [::char::grid::splits $index1 $index2 [list [namespace current]::surface {{3 30}} 0.0102] {delay transition} 0.01 0.5e-12] 0 1
    } {1 1}

    test grid-split-centre-explained {a centre whose slew interval splits already does not split its load interval} {
        lrange [::char::grid::splits $index1 $index2 [list [namespace current]::surface {{3 20} {3 30}} 0.0102] {delay} 0.01 0.5e-12] 0 1
    } {1 {}}

    test grid-split-misses {each miss names its check, quantity and error} {
        set miss [lindex [lindex [::char::grid::splits $index1 $index2 [list [namespace current]::surface {{1.5 40}} 0.02] {transition} 0.01 0.5e-12] 2] 0]
        list [lrange $miss 0 3] [format %.4f [expr {[lindex $miss 4] / [surface {} 0 1.5 40 transition]}]]
    } {{slew 0 2 transition} -0.0200}

    test grid-split-surface {an exact bilinear surface splits nothing} {
        ::char::grid::splits $index1 $index2 [list [namespace current]::surface {} 0] {delay transition} 0.01 0.5e-12
    } {{} {} {}}

    # Densify a stand-in chain on a 2 x 2 grid with one splitting pass. The
    # surface is quadratic in slew, so the final check still misses, and the
    # two surfaces put the largest miss and the largest share of the
    # simulated value first in one and last in the other.
    proc densify {surface {chains {{name test table test cell test}}} {ohms {test 1000}}} {
        set saved $::char::settings
        set ::char::settings [dict merge $::char::settings {points 2 passes 1}]
        rename ::char::simulate ::test::grid::simulate
        rename ::char::entries ::test::grid::entries
        proc ::char::simulate {requests label stage context} {}
        proc ::char::entries [list chain slew load ohms context] [list \
            expr "\[dict create delay \[expr {($surface) * 1e-9}\] transition \[expr {($surface) * 1e-9}\]\]"]
        try {
            set grids [::char::densify $chains 0.1 $ohms {default_max_transition 1.5} {}]
            set grid [dict get $grids test]
            lassign [dict get $grid worst] worst share
            return [list [dict get $grid passes] [dict get $grid index1] [dict get $grid index2] [dict get $grid misses] \
                [format %.2f [expr {$worst * 1e12}]] [format %.2f [expr {$share * 100}]]]
        } finally {
            rename ::char::simulate {}
            rename ::char::entries {}
            rename ::test::grid::simulate ::char::simulate
            rename ::test::grid::entries ::char::entries
            set ::char::settings $saved
        }
    }

    test grid-final-check-first {the final check counts the misses of the written grid and keeps the worst found first} {
        densify {$slew ** 2 * (1 + $load)}
    } {1 {0.01 0.755 1.5} {0.0005 0.1} 12 152.63 94.84}

    test grid-final-check-last {the final check keeps the worst found last} {
        densify {(1.51 - $slew) ** 2 * (1.1 - $load)}
    } {1 {0.01 0.755 1.5} {0.0005 0.1} 12 152.56 94.84}

    test grid-final-check-within {a grid within its bound after its passes needs no final check} {
        densify {1 + $slew + 2 * $load}
    } {1 {0.01 1.5} {0.0005 0.1} 0 0.00 0.00}

    # Each side state alone is a plane, which needs no splitting, but the
    # slowest of the two bends where they cross, at a slew of 0.755 ns.
    test grid-states-slowest {a table of two side states is split where their slowest bends} {
        densify {[dict get $chain name] eq "high" ? 1 + $slew : 2.51 - $slew} \
            {{name low table test cell test} {name high table test cell test}} {low 1000 high 1000}
    } {1 {0.01 0.755 1.5} {0.0005 0.1} 0 0.00 0.00}

    # A curved state that lies below a plane everywhere is never the slowest,
    # so the grid stays as it started, though the curve alone would split.
    test grid-states-faster-curve {a table is not split on a state that is never the slowest} {
        densify {[dict get $chain name] eq "high" ? 2 + $slew : 1 + $slew ** 2 / 3} \
            {{name low table test cell test} {name high table test cell test}} {low 1000 high 1000}
    } {1 {0.01 1.5} {0.0005 0.1} 0 0.00 0.00}
}
