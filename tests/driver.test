# Driver fit: waveforms, Rd rules, effective capacitances and the fixed point

namespace eval ::test::driver {
    namespace import ::tcltest::test

    # Give a synthetic arc's tables, linear in load, so that bilinear
    # interpolation is exact: an RC output of 1 kohm on top of an intrinsic
    # part that grows with the input slew
    proc synthetic {} {
        set slews {10e-12 100e-12}
        set loads {1e-15 10e-15 100e-15}
        set forms {
            delay {20e-12 0.2 0.6931}
            transition {10e-12 0.5 1.3863}
            slew_10_90 {15e-12 0.75 2.1972}
            tail {5e-12 0.3 1.6094}
        }
        set tables [dict create]
        foreach edge {rise fall} {
            dict for {quantity form} $forms {
                lassign $form intrinsic share ratio
                set rows {}
                foreach slew $slews {
                    lappend rows [lmap load $loads {expr {$intrinsic + $share * $slew + $ratio * 1000.0 * $load}}]
                }
                dict set tables [list test_cell Y A $edge $quantity] [dict create index_1 $slews index_2 $loads values $rows]
            }
        }
        return $tables
    }

    # Give the driver-pin moments of a plain capacitor
    proc plain {capacitance} {
        set moments [list $capacitance 0.0 0.0 0.0]
        return [dict create moments $moments pi [::jetra::moments::pi $moments test]]
    }

    # Give the driver-pin moments of a pi load: Cnear at the pin, then R
    # to Cfar
    proc pi_load {cnear r cfar} {
        set moments [::jetra::moments::add [list $cnear 0.0 0.0 0.0] [::jetra::moments::through $r [list $cfar 0.0 0.0 0.0]]]
        return [dict create moments $moments pi [::jetra::moments::pi $moments test]]
    }

    # Tell whether a value lies within a share of a reference
    proc near {value reference share} {
        return [expr {abs($value - $reference) <= $share * abs($reference)}]
    }

    puts "driver: waveforms"

    test driver-integral {the integral of each kind of term equals its closed form} -body {
        set t 30e-12
        set cases [list \
            [list {{1.0 10e-12 0}} [expr {$t - 10e-12 * (1.0 - exp(-3.0))}]] \
            [list {{1.0 0 0}} $t] \
            [list {{2.0 10e-12 1}} [expr {2.0 * 10e-12 * (1.0 - exp(-3.0) * 4.0)}]] \
            [list {{1.0 1e-6 0}} [expr {$t * $t / 2e-6 - $t * $t * $t / 6e-12 + $t ** 4 / 24e-18}]]]
        lmap item $cases {
            lassign $item waveform expected
            near [::jetra::driver::integral $waveform $t] $expected 1e-12
        }
    } -result {1 1 1 1}

    test driver-integral-series-limit {the series below x = 1e-3 and the closed form above it meet} -body {
        set below [::jetra::driver::integral {{1.0 1e-9 0}} [expr {0.999999e-12}]]
        set above [::jetra::driver::integral {{1.0 1e-9 0}} [expr {1.000001e-12}]]
        near $below $above 1e-5
    } -result 1

    test driver-cross {a rising exponential crosses each level at -tau ln(1 - level)} -body {
        lmap level {0.1 0.5 0.9} {
            near [::jetra::driver::cross {{0.5 20e-12 0} {0.5 20e-12 0}} $level test] [expr {-20e-12 * log(1.0 - $level)}] 1e-12
        }
    } -result {1 1 1}

    test driver-cross-never {a waveform that never reaches the level fails} -body {
        ::jetra::driver::cross {{0.4 20e-12 0}} 0.5 "net, node pin"
    } -returnCodes error -match glob -result {net, node pin: the waveform does not reach 0.5 within *}

    puts "driver: the source on a plain capacitor"

    test driver-plain-effective {each effective capacitance of a plain capacitor equals it within 0.1%, from an exponential and from a step, with either model} -body {
        set found {}
        foreach tr {0.0 5e-12 50e-12} {
            foreach model {pi two_segment} {
                set result [::jetra::driver::effective 2000.0 $tr [plain 30e-15] $model test]
                foreach key {ceff_delay ceff_slew_20_80 ceff_slew_10_90} {
                    lappend found [near [dict get $result $key] 30e-15 1e-3]
                }
            }
        }
        lsort -unique $found
    } -result 1

    test driver-source-fit {the fitted source behind Rd into a capacitor gives the delay and 20-80 slew it was fitted to} -body {
        set fitted [::jetra::driver::exponential 2000.0 20e-15 80e-12 120e-12 test]
        lassign [::jetra::driver::lumped 2000.0 [dict get $fitted tr] 20e-15 test] slew middle
        list [near $slew 120e-12 1e-9] [near [expr {[dict get $fitted t0] + $middle}] 80e-12 1e-9] [dict get $fitted clipped]
    } -result {1 1 0}

    # Rd C ln 4 is the slew of Rd alone into C, 55.45 ps for 2 kohm and 20 fF
    test driver-source-clipped {a table slew just below Rd C ln 4 clips tr to zero, and one just above does not} -body {
        set floor [expr {2000.0 * 20e-15 * log(4.0)}]
        set below [::jetra::driver::exponential 2000.0 20e-15 80e-12 [expr {$floor * (1.0 - 1e-6)}] test]
        set above [::jetra::driver::exponential 2000.0 20e-15 80e-12 [expr {$floor * (1.0 + 1e-6)}] test]
        list [dict get $below clipped] [dict get $below tr] [dict get $above clipped] [expr {[dict get $above tr] > 0.0}] \
            [near [expr {[dict get $below t0] + 2000.0 * 20e-15 * log(2.0)}] 80e-12 1e-9]
    } -result {1 0.0 0 1 1}

    puts "driver: effective capacitance of a pi load"

    test driver-pi-strong-rd {a pi load behind an Rd far above its R draws its whole capacitance} -body {
        set result [::jetra::driver::effective 100e3 20e-12 [pi_load 10e-15 10.0 20e-15] pi test]
        near [dict get $result ceff_delay] 30e-15 1e-3
    } -result 1

    # With R far above Rd and Cfar far above Cnear, the pin first charges
    # Cnear through Rd || R towards a = R / (R + Rd), with tau = (Rd || R)
    # Cnear, while Cfar barely moves. At the pin's 50% time, ln(a / (a -
    # 0.5)) tau, Cfar holds the integral of the pin voltage over R, so the
    # effective capacitance is Cnear + (2 a tau / R) (ln(a / (a - 0.5)) -
    # 0.5 / a), 10.41 fF here.
    test driver-pi-strong-r {a pi load behind an R far above Rd draws Cnear and the share of Cfar that the hand calculation gives} -body {
        set rd 100.0
        set r 1000.0
        set cnear 10e-15
        set a [expr {$r / ($r + $rd)}]
        set tau [expr {$rd * $r / ($rd + $r) * $cnear}]
        set expected [expr {$cnear + 2.0 * $a * $tau / $r * (log($a / ($a - 0.5)) - 0.5 / $a)}]
        set result [::jetra::driver::effective $rd 0.0 [pi_load $cnear $r 1e-12] pi test]
        list [near [dict get $result ceff_delay] $expected 1e-3] [expr {[dict get $result ceff_delay] > 1.03 * $cnear}]
    } -result {1 1}

    puts "driver: Rd rules"

    # The synthetic transition rises by 1.3863 ps/fF, 1 kohm times ln 4,
    # and its tail by 1.6094 ps/fF, 1 kohm times ln 5
    test driver-rd-rules {each rule gives the synthetic table's 1 kohm inside the loads and at both edges} -body {
        set tables [synthetic]
        set found {}
        foreach rule {slew tail} {
            foreach load {0.5e-15 3e-15 50e-15 100e-15 300e-15} {
                lappend found [near [::jetra::driver::resistance $tables {test_cell Y A} fall 40e-12 $load $rule test] 1000.0 1e-4]
            }
        }
        lsort -unique $found
    } -result 1

    test driver-rd-unknown-rule {an unknown rule fails} -body {
        ::jetra::driver::resistance [synthetic] {test_cell Y A} fall 40e-12 3e-15 elmore test
    } -returnCodes error -match glob -result {test: the resistance rule 'elmore' is not one of slew, tail}

    test driver-rd-falling-table {a table that falls with load fails} -body {
        set tables [synthetic]
        dict set tables {test_cell Y A fall transition} values {{50e-12 40e-12 30e-12} {60e-12 50e-12 40e-12}}
        ::jetra::driver::resistance $tables {test_cell Y A} fall 40e-12 3e-15 slew test
    } -returnCodes error -match glob -result {test: the transition table does not rise with load *}

    test driver-rd-missing-table {a missing tail table fails} -body {
        set tables [synthetic]
        dict unset tables {test_cell Y A fall tail}
        ::jetra::driver::resistance $tables {test_cell Y A} fall 40e-12 3e-15 tail test
    } -returnCodes error -match glob -result {test: the library has no *tail* table}

    # A table that bends at its middle load: the slope over the factor of 2
    # either side moves smoothly through it
    test driver-rd-continuous {Rd just below and just above a grid load where the table bends agree within 1%} -body {
        set tables [synthetic]
        dict set tables {test_cell Y A fall transition} values {{20e-12 30e-12 400e-12} {30e-12 40e-12 410e-12}}
        set below [::jetra::driver::resistance $tables {test_cell Y A} fall 40e-12 [expr {10e-15 * (1.0 - 1e-9)}] slew test]
        set above [::jetra::driver::resistance $tables {test_cell Y A} fall 40e-12 [expr {10e-15 * (1.0 + 1e-9)}] slew test]
        near $below $above 0.01
    } -result 1

    # Take the committed library's inv_1 fall tables at a grid slew and half
    # the last load. The slope then runs from a quarter of the last load,
    # between two grid loads of the row, to the last load.
    variable library [::jetra::liberty::library [file join $::root lib jetra_sky130_tt_025C_1v80.lib]]
    variable tables [dict merge [dict get $library tables] \
        [::jetra::side::open [file join $::root lib jetra_sky130_tt_025C_1v80.slew_10_90.tcl] $library]]

    test driver-rd-hand {each rule's Rd of inv_1 falling equals the slope worked from three table entries within 1%} -body {
        variable tables
        set found {}
        foreach {rule quantity ratio} {slew transition 4.0 tail tail 5.0} {
            set table [dict get $tables [list sky130_fd_sc_hd__inv_1 Y A fall $quantity]]
            set loads [dict get $table index_2]
            set row [expr {[llength [dict get $table index_1]] / 2}]
            set slew [lindex [dict get $table index_1] $row]
            set values [lindex [dict get $table values] $row]
            set last [lindex $loads end]
            set quarter [expr {$last / 4.0}]
            set k 0
            while {[lindex $loads [expr {$k + 1}]] < $quarter} {
                incr k
            }
            lassign [lrange $loads $k [expr {$k + 1}]] a b
            lassign [lrange $values $k [expr {$k + 1}]] va vb
            set at_quarter [expr {$va + ($vb - $va) * ($quarter - $a) / ($b - $a)}]
            set expected [expr {([lindex $values end] - $at_quarter) / ($last - $quarter) / log($ratio)}]
            set rd [::jetra::driver::resistance $tables {sky130_fd_sc_hd__inv_1 Y A} fall $slew [expr {$last / 2.0}] $rule test]
            puts [format "driver: inv_1 fall, %s rule at %.4g ns and %.4g fF: %.1f ohm against %.1f ohm worked from the table" $rule \
                [expr {$slew * 1e9}] [expr {$last / 2.0 * 1e15}] $rd $expected]
            lappend found [near $rd $expected 0.01]
        }
        set found
    } -result {1 1}

    test driver-rd-continuous-inv_4 {each rule's Rd of inv_4 just below and just above every grid load of its fall table agree within 1%} -body {
        variable tables
        set misses {}
        foreach rule {slew tail} {
            foreach load [dict get $tables {sky130_fd_sc_hd__inv_4 Y A fall transition} index_2] {
                set below [::jetra::driver::resistance $tables {sky130_fd_sc_hd__inv_4 Y A} fall 60e-12 [expr {$load * (1.0 - 1e-9)}] $rule test]
                set above [::jetra::driver::resistance $tables {sky130_fd_sc_hd__inv_4 Y A} fall 60e-12 [expr {$load * (1.0 + 1e-9)}] $rule test]
                if {![near $below $above 0.01]} {
                    lappend misses "$rule at $load F: $below against $above"
                }
            }
        }
        set misses
    } -result {}

    puts "driver: the fixed point"

    test driver-fit-plain {a fit on a plain capacitor settles at it and gives the table's values there} -body {
        set fit [::jetra::driver::fit [synthetic] {test_cell Y A} rise 40e-12 [plain 30e-15] pi tail test]
        set delay [expr {20e-12 + 0.2 * 40e-12 + 0.6931 * 30e-12}]
        set slew [expr {10e-12 + 0.5 * 40e-12 + 1.3863 * 30e-12}]
        set wide [expr {15e-12 + 0.75 * 40e-12 + 2.1972 * 30e-12}]
        list [near [dict get $fit ceff_delay] 30e-15 1e-5] [near [dict get $fit delay] $delay 1e-5] \
            [near [dict get $fit slew_20_80] $slew 1e-4] [near [dict get $fit slew_10_90] $wide 1e-4] \
            [near [dict get $fit rd] 1000.0 1e-4] [dict get $fit outside] [dict get $fit clipped]
    } -result {1 1 1 1 1 {} 0}

    test driver-fit-pi {a fit on a shielded pi load settles below the total load, inside the step count} -body {
        set fit [::jetra::driver::fit [synthetic] {test_cell Y A} fall 40e-12 [pi_load 5e-15 3000.0 40e-15] two_segment slew test]
        list [expr {[dict get $fit ceff_delay] < 45e-15 && [dict get $fit ceff_delay] > 5e-15}] \
            [expr {[dict get $fit steps] < 20}] [dict get $fit model]
    } -result {1 1 pi}

    test driver-fit-outside {a load above the table's last load is extrapolated and named} -body {
        set fit [::jetra::driver::fit [synthetic] {test_cell Y A} fall 40e-12 [plain 150e-15] pi slew test]
        lsort -unique [lmap entry [dict get $fit outside] {lrange $entry 1 end}]
    } -result {{index_2 above}}

    # Count the fixed point's evaluations on a case, then allow one fewer
    test driver-steps-limit {a fixed point that needs n evaluations settles with a limit of n and fails with n - 1} -body {
        set moments [pi_load 5e-15 3000.0 40e-15]
        set fit [::jetra::driver::fit [synthetic] {test_cell Y A} fall 40e-12 $moments pi slew "net7 fall"]
        set needed [dict get $fit steps]
        set saved $::jetra::driver::steps
        try {
            set ::jetra::driver::steps $needed
            set again [dict get [::jetra::driver::fit [synthetic] {test_cell Y A} fall 40e-12 $moments pi slew "net7 fall"] steps]
            set ::jetra::driver::steps [expr {$needed - 1}]
            catch {::jetra::driver::fit [synthetic] {test_cell Y A} fall 40e-12 $moments pi slew "net7 fall"} message
        } finally {
            set ::jetra::driver::steps $saved
        }
        list [expr {$needed > 1}] [expr {$again == $needed}] [string match "net7 fall: the effective capacitance did not settle in [expr {$needed - 1}] steps*" $message]
    } -result {1 1 1}

    # Build a table whose fixed point is its middle load: the load is the
    # effective capacitance of a tr of 30 ps into the pi load, and the
    # transition there is the slew that gives that tr. The table bends
    # hard at that load.
    test driver-grid-load {an effective capacitance that lands on a grid load ends there, bracketed, not at the step count} -body {
        set rd 1000.0
        set moments [pi_load 5e-15 2000.0 20e-15]
        set load [dict get [::jetra::driver::effective $rd 30e-12 $moments pi test] ceff_delay]
        lassign [::jetra::driver::lumped $rd 30e-12 $load test] slew
        set tables [synthetic]
        foreach quantity {delay transition slew_10_90 tail} {
            dict set tables [list test_cell Y A fall $quantity] index_2 [list [expr {$load / 4.0}] $load [expr {$load * 4.0}]]
        }
        dict set tables {test_cell Y A fall transition} values [list [list [expr {0.3 * $slew}] $slew [expr {3.0 * $slew}]] \
            [list [expr {0.3 * $slew}] $slew [expr {3.0 * $slew}]]]
        set outside {}
        set found [::jetra::driver::settle $tables {test_cell Y A} fall 40e-12 $moments pi $rd test outside]
        list [dict get $found method] [expr {[dict get $found ceff_delay] == $load}] [expr {[dict get $found steps] < 20}]
    } -result {grid 1 1}

    # Stand in for the tables with a map that jumps across the grid load of
    # 10 fF, from 11 fF below it to 9 fF above it, so that no load is its
    # own effective capacitance
    test driver-grid-jump {a map that jumps across a grid load ends bracketed at that load} -body {
        rename ::jetra::driver::evaluate ::test::driver::evaluate
        proc ::jetra::driver::evaluate {tables arc edge slew moments model rd c where outsideName} {
            return [dict create ceff_delay [expr {$c < 10e-15 ? 11e-15 : 9e-15}]]
        }
        try {
            set outside {}
            set found [::jetra::driver::settle [synthetic] {test_cell Y A} fall 40e-12 [pi_load 5e-15 3000.0 40e-15] pi 1000.0 test outside]
        } finally {
            rename ::jetra::driver::evaluate {}
            rename ::test::driver::evaluate ::jetra::driver::evaluate
        }
        list [dict get $found method] [expr {[dict get $found ceff_delay] == 10e-15}] [expr {[dict get $found steps] <= 20}]
    } -result {grid 1 1}

    puts "driver: refusals and bad inputs"

    test driver-refused {a refused driving cell fails with its name and figure} -body {
        set saved $::jetra::driver::refused
        try {
            set ::jetra::driver::refused {test_cell {6.1% on met1 in the playback of the CI sample}}
            ::jetra::driver::fit [synthetic] {test_cell Y A} fall 40e-12 [plain 30e-15] pi slew "net7 fall"
        } finally {
            set ::jetra::driver::refused $saved
        }
    } -returnCodes error -result {net7 fall: test_cell is refused as a driver, since its driver model missed the playback bound (6.1% on met1 in the playback of the CI sample)}

    test driver-bad-edge {an edge that is neither rise nor fall fails} -body {
        ::jetra::driver::fit [synthetic] {test_cell Y A} up 40e-12 [plain 30e-15] pi slew test
    } -returnCodes error -result {test: the edge 'up' is neither rise nor fall}

    test driver-bad-slew {a slew that is no positive number fails} -body {
        ::jetra::driver::fit [synthetic] {test_cell Y A} fall -1 [plain 30e-15] pi slew test
    } -returnCodes error -result {test: the input slew '-1' is not a positive number of seconds}

    test driver-bad-model {an unknown pin model fails} -body {
        ::jetra::driver::fit [synthetic] {test_cell Y A} fall 40e-12 [plain 30e-15] lumped slew test
    } -returnCodes error -result {test: the driver-pin model 'lumped' is neither pi nor two_segment}
}
