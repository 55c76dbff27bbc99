# Crossing, slew, tail and charge measures

namespace eval ::test::measure {
    namespace import ::tcltest::test
    variable folder [file join $::root build test measure]
    variable levels {0.5 0.5 0.2 0.8}
    file delete -force $folder
    file mkdir $folder

    # Run one point of the measures on given input and output waveforms in
    # ngspice, with the default levels or the given ones. The input drives
    # 1 pF, so its charge is 1.8 pC. Gives the parsed result of the point.
    proc run {name edges input output {given ""}} {
        variable folder
        variable levels
        set chosen $levels
        if {$given ne ""} {
            set chosen $given
        }
        set id 0.1:0.002
        set deck [file join $folder $name.sp]
        set channel [open $deck w]
        puts $channel "* measure test $name"
        puts $channel "vin a 0 pwl($input)"
        puts $channel "cin a 0 1p"
        puts $channel "vout y 0 pwl($output)"
        puts $channel ".control"
        puts $channel "echo \"jetra begin $id\""
        puts $channel "tran 1p 3n 0 1p"
        puts $channel [join [::char::measure::lines $id a y vin $edges $chosen 1.8 0 3e-9] \n]
        puts $channel "destroy all"
        puts $channel ".endc"
        puts $channel ".end"
        close $channel
        set log [exec ngspice -b $deck 2>@1]
        return [dict get [::char::measure::parse $log [list $id]] $id]
    }

    # Give a value in picoseconds or femtofarads, rounded
    proc ps {value} {
        return [format %.2f [expr {$value * 1e12}]]
    }

    # Give the entries of a result, rounded
    proc entries {result edge} {
        lassign $result outcome values why
        if {$outcome ne "ok"} {
            return "$outcome: $why"
        }
        set entries [::char::measure::entries $values $edge 1.8 1.0]
        return [list [ps [dict get $entries delay]] [ps [dict get $entries transition]] [ps [dict get $entries slew_10_90]] [format %.4f [expr {[dict get $entries capacitance] * 1e12}]] \
            [ps [dict get $entries tail]]]
    }

    # Rising input, 50% at 1 ns
    variable rising "0 0 0.5n 0 1.5n 1.8"
    variable falling "0 1.8 0.5n 1.8 1.5n 0"

    test measure-fall {a falling output's delay, 20-80 and 10-90 slews, input charge and 50-90 tail} {
        entries [run fall {rise fall} $rising "0 1.8 1n 1.8 2n 0"] rise
    } {500.00 600.00 800.00 1.0000 400.00}

    test measure-rise {a rising output's delay, slews and tail, with the input falling} {
        entries [run rise {fall rise} $falling "0 0 1.2n 0 2.2n 1.8"] fall
    } {700.00 600.00 800.00 1.0000 400.00}

    test measure-negative-delay {an output that crosses before the input gives a negative delay} {
        lindex [entries [run early {rise fall} $rising "0 1.8 0.2n 1.8 1.2n 0"] rise] 0
    } -300.00

    # A falling output that ends just past or just short of its lowest threshold
    # Tell whether measured times lie within 0.02 ps of the expected ones
    proc near {measured expected} {
        foreach value $measured wanted $expected {
            if {![string is double -strict $value] || abs($value - $wanted) > 0.02} {
                return "$measured, where $expected was expected"
            }
        }
        return near
    }

    test measure-fall-past-10 {a falling output that ends just below 10% is measured} {
        near [lrange [entries [run fall-past {rise fall} $rising "0 1.8 1n 1.8 2n 0.179"] rise] 0 2] \
            [list [ps [expr {(0.9 / 1.621) * 1e-9}]] [ps [expr {(1.08 / 1.621) * 1e-9}]] [ps [expr {(1.44 / 1.621) * 1e-9}]]]
    } near

    test measure-fall-short-10 {a falling output that ends just above 10% fails} {
        entries [run fall-short {rise fall} $rising "0 1.8 1n 1.8 2n 0.181"] rise
    } {failed: Error: measure  jetra_slew_10_90  trig(TARG) : out of interval}

    test measure-fall-short-20 {a falling output that ends just above 20% fails on its transition} {
        entries [run fall-short-20 {rise fall} $rising "0 1.8 1n 1.8 2n 0.361"] rise
    } {failed: Error: measure  jetra_transition  trig(TARG) : out of interval}

    test measure-fall-short-50 {a falling output that ends just above 50% fails on its delay} {
        entries [run fall-short-50 {rise fall} $rising "0 1.8 1n 1.8 2n 0.901"] rise
    } {failed: Error: measure  jetra_delay  trig(TARG) : out of interval}

    test measure-rise-past-90 {a rising output that ends just above 90% is measured} {
        near [lindex [entries [run rise-past {fall rise} $falling "0 0 1n 0 2n 1.621"] fall] 2] [ps [expr {(1.44 / 1.621) * 1e-9}]]
    } near

    test measure-tail-past {the tail of an output that ends just past 90% of its swing is measured, falling and rising} {
        list [near [lindex [entries [run fall-tail-past {rise fall} $rising "0 1.8 1n 1.8 2n 0.179"] rise] 4] [ps [expr {(0.72 / 1.621) * 1e-9}]]] \
            [near [lindex [entries [run rise-tail-past {fall rise} $falling "0 0 1n 0 2n 1.621"] fall] 4] [ps [expr {(0.72 / 1.621) * 1e-9}]]]
    } {near near}

    test measure-tail-level {the tail starts at the output's own threshold, 40% of the swing down here} {
        lindex [entries [run tail-level {rise fall} $rising "0 1.8 1n 1.8 2n 0" {0.5 0.6 0.2 0.8}] rise] 4
    } 500.00

    test measure-rise-short-90 {a rising output that ends just below 90% fails} {
        entries [run rise-short {fall rise} $falling "0 0 1n 0 2n 1.619"] fall
    } {failed: Error: measure  jetra_slew_10_90  trig(TARG) : out of interval}

    test measure-rise-short-80 {a rising output that ends just below 80% fails on its transition} {
        entries [run rise-short-80 {fall rise} $falling "0 0 1n 0 2n 1.439"] fall
    } {failed: Error: measure  jetra_transition  trig(TARG) : out of interval}

    test measure-input-past {an input that ends just past its threshold is measured from there} {
        near [lindex [entries [run input-past {rise fall} "0 0 0.5n 0 1.5n 0.901" "0 1.8 1n 1.8 2n 0"] rise] 0] [ps [expr {1.5e-9 - (0.5e-9 + 0.9 / 0.901 * 1e-9)}]]
    } near

    test measure-input-short {an input that ends just short of its threshold fails} {
        entries [run input-short {rise fall} "0 0 0.5n 0 1.5n 0.899" "0 1.8 1n 1.8 2n 0"] rise
    } {failed: Error: measure  jetra_delay  trig(TRIG) : out of interval}

    test measure-swapped-edge {a rising output measured as falling fails} {
        lindex [run swapped {fall fall} $falling "0 0 1n 0 2n 1.8"] 0
    } failed

    test measure-levels {the measures use the library's thresholds for the output's edge} {
        set lines [::char::measure::lines 1:1 a y vin {rise fall} {0.4 0.6 0.3 0.7} 1.8 0 1e-9]
        list [regexp {trig v\(a\) val=0.72 RISE=1 targ v\(y\) val=1.08 FALL=1} [lindex $lines 0]] \
            [regexp {trig v\(y\) val=1.26 FALL=1 targ v\(y\) val=0.54 FALL=1} [lindex $lines 1]] \
            [regexp {trig v\(y\) val=1.62 FALL=1 targ v\(y\) val=0.18 FALL=1} [lindex $lines 2]]
    } {1 1 1}

    test measure-tail-lines {the tail runs from the output's threshold to 90% of its swing, falling and rising} {
        set falling_lines [::char::measure::lines 1:1 a y vin {rise fall} {0.4 0.6 0.3 0.7} 1.8 0 1e-9]
        set rising_lines [::char::measure::lines 1:1 a y vin {fall rise} {0.4 0.6 0.3 0.7} 1.8 0 1e-9]
        list [lindex $falling_lines 3] [lindex $rising_lines 3] [regexp {slew_10_90=\$&jetra_slew_10_90 tail=\$&jetra_tail charge=} [lindex $falling_lines end]]
    } {{meas tran jetra_tail trig v(y) val=1.08 FALL=1 targ v(y) val=0.18 FALL=1} {meas tran jetra_tail trig v(y) val=1.08 RISE=1 targ v(y) val=1.62 RISE=1} 1}

    # Parsing of logs that ngspice did not write this way
    variable good "jetra begin 1:2\nmeas lines\njetra point 1:2 delay=1.5E-11 transition=2E-11 slew_10_90=2.8E-11 tail=1.3E-11 charge=-3.6E-15\n"

    test measure-parse-good {a whole result line is read, with its tail} {
        ::char::measure::parse $good {1:2}
    } {1:2 {ok {delay 1.5E-11 transition 2E-11 slew_10_90 2.8E-11 tail 1.3E-11 charge -3.6E-15} {}}}

    test measure-parse-no-tail {a result line without its tail fails} {
        dict get [::char::measure::parse [string map {"tail=1.3E-11 " ""} $good] {1:2}] 1:2
    } {failed {} {no tail in 'jetra point 1:2 delay=1.5E-11 transition=2E-11 slew_10_90=2.8E-11 charge=-3.6E-15'}}

    test measure-parse-tail-garbled {a tail that is not a number fails} {
        list [dict get [::char::measure::parse [string map {tail=1.3E-11 tail=1.3E-1l} $good] {1:2}] 1:2] \
            [dict get [::char::measure::parse [string map {tail=1.3E-11 tail=} $good] {1:2}] 1:2]
    } {{failed {} {tail is '1.3E-1l'}} {failed {} {tail is ''}}}

    test measure-parse-missing {a point with no section fails} {
        dict get [::char::measure::parse $good {1:2 3:4}] 3:4
    } {failed {} {no output for this point}}

    test measure-parse-no-line {a section without its result line fails with ngspice's error} {
        dict get [::char::measure::parse "jetra begin 1:2\nError: measure  jetra_delay  trig : out of interval\n" {1:2}] 1:2
    } {failed {} {Error: measure  jetra_delay  trig : out of interval}}

    test measure-parse-error-line {an error line in a section fails its point even with a result line} {
        dict get [::char::measure::parse [string map {"meas lines" "Error: no such device or model name cload"} $good] {1:2}] 1:2
    } {failed {} {Error: no such device or model name cload}}

    test measure-parse-preamble {an error line before the first point fails every point} {
        dict get [::char::measure::parse "Error: unable to open input file\n$good" {1:2}] 1:2
    } {failed {} {ngspice before the first point: Error: unable to open input file}}

    test measure-parse-garbled {a value that is not a number fails} {
        dict get [::char::measure::parse [string map {2E-11 2.0.1E-11} $good] {1:2}] 1:2
    } {failed {} {transition is '2.0.1E-11'}}

    test measure-parse-cut {a result line cut short fails} {
        lindex [dict get [::char::measure::parse [string range $good 0 end-30] {1:2}] 1:2] 2
    } {no tail in 'jetra point 1:2 delay=1.5E-11 transition=2E-11 slew_10_90=2.8E-11'}

    test measure-parse-twice {two result lines for one point fail} {
        lindex [dict get [::char::measure::parse "$good[lindex [split $good \n] 2]\n" {1:2}] 1:2] 0
    } failed

    test measure-parse-aborted {a section in which the transient aborted is marked} {
        lindex [dict get [::char::measure::parse "jetra begin 1:2\ndoAnalyses: TRAN:  Timestep too small; time = 1e-11\ntran simulation(s) aborted\n" {1:2}] 1:2] 0
    } aborted

    test measure-parse-empty {an empty log fails every point} {
        dict get [::char::measure::parse "" {1:2}] 1:2
    } {failed {} {no output for this point}}

    test measure-wrong-charge {a charge of the wrong sign for the input edge fails} -body {
        ::char::measure::entries {delay 1e-11 transition 2e-11 slew_10_90 3e-11 tail 1.5e-11 charge 3.6e-15} rise 1.8 1.0
    } -returnCodes error -match glob -result {*wrong sign for a rise input*}

    test measure-out-of-order {a transition that is not positive fails} -body {
        ::char::measure::entries {delay 1e-11 transition -2e-11 slew_10_90 3e-11 tail 1.5e-11 charge -3.6e-15} rise 1.8 1.0
    } -returnCodes error -match glob -result {*out of order*}

    test measure-derate {the transition is divided by the slew derate, and the 10-90 slew and the tail are not} {
        set entries [::char::measure::entries {delay 1e-11 transition 2e-11 slew_10_90 3e-11 tail 1.5e-11 charge -3.6e-15} rise 1.8 0.5]
        list [dict get $entries transition] [dict get $entries slew_10_90] [dict get $entries tail] [format %.3g [dict get $entries capacitance]]
    } {4e-11 3e-11 1.5e-11 2e-15}

    test measure-tail-not-positive {a tail of zero or below fails, and one just above zero is taken} {
        set found {}
        foreach tail {0 -1e-15 1e-18} {
            catch {dict get [::char::measure::entries [list delay 1e-11 transition 2e-11 slew_10_90 3e-11 tail $tail charge -3.6e-15] rise 1.8 1.0] tail} result
            lappend found $result
        }
        set found
    } {{tail is 0, where the output crosses its thresholds out of order} {tail is -1e-15, where the output crosses its thresholds out of order} 1e-18}
}
