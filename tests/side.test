# 10-90 side table: writer, reader, comparison and the committed sample

namespace eval ::test::side {
    namespace import ::tcltest::test
    variable folder [file join $::root build test side]
    file delete -force $folder
    file mkdir $folder
    variable header [::char::header::read [file join $::env(PDK_ROOT) [::char::setting kit_lib]]]
    variable library [::char::setting library]

    # A one-arc cell whose 10-90 tables have corners that all differ
    variable rise {{0.01 0.1} {0.0005 0.002 0.01} {{0.011 0.021 0.051} {0.031 0.041 0.071}}}
    variable fall {{0.01 0.1 1.5} {0.0005 0.01} {{0.012 0.052} {0.032 0.072} {0.2 0.4}}}
    variable cell [dict create name test_cell \
        slew_10_90 [dict create Y [dict create A [dict create rise_transition $rise fall_transition $fall]]]]

    # Write a side table text to a file and give its path
    proc save {name text} {
        variable folder
        set path [file join $folder $name]
        set channel [open $path w]
        puts -nonewline $channel $text
        close $channel
        return $path
    }

    # Give the written side table of the test cell
    proc written {} {
        variable header
        variable cell
        return [::char::side::text lib $header [list $cell] lib.lib "library text"]
    }

    # Give one table of the test cell as {index_1 I index_2 J values V}
    proc table {index1 index2 values} {
        return [dict create index_1 $index1 index_2 $index2 values $values]
    }

    # Give tables of the form that compare takes, with one entry changed
    proc tables {{row 0} {column 0} {value ""}} {
        variable rise
        variable fall
        lassign $rise index1 index2 values
        if {$value ne ""} {
            lset values $row $column $value
        }
        return [dict create test_cell [dict create Y [dict create A [dict create \
            rise_transition [table $index1 $index2 $values] \
            fall_transition [table {*}$fall]]]]]
    }

    test side-path {the side table sits beside the Liberty} {
        ::char::side::path build/lib/$library.lib
    } build/lib/$library.slew_10_90.tcl

    test side-write-read {a written side table reads back with its indexes, values and units} {
        set read [::char::side::read [save back.tcl [written]]]
        set table [dict get $read cells test_cell Y A fall_transition]
        list [dict get $read library] [expr {[dict get $read liberty_sha256] eq [::sha2::sha256 -hex "library text"]}] \
            [dict get $read time_unit] [dict get $read capacitive_load_unit] \
            [lmap value [dict get $table index_1] {expr {double($value)}}] \
            [lmap row [dict get $table values] {lmap value $row {expr {double($value)}}}] \
            [lmap value [lindex [dict get $read cells test_cell Y A rise_transition values] 1] {expr {double($value)}}]
    } {lib 1 1ns {1.0000000000 pf} {0.01 0.1 1.5} {{0.012 0.052} {0.032 0.072} {0.2 0.4}} {0.031 0.041 0.071}}

    test side-comment {the comment lines come first, name the Liberty and are skipped on reading} {
        set lines [split [written] \n]
        list [lindex $lines 0] [string match "*same ngspice runs as lib.lib.*" [lindex $lines 1]] [lindex $lines 5]
    } {{# lib: 10-90 output slews of the project's own sky130 cells.} 1 {library lib}}

    test side-unknown-key {a side table with a key it does not define fails} -body {
        ::char::side::read [save key.tcl "[written]extra 1\n"]
    } -returnCodes error -match glob -result {*has the unknown key extra}

    test side-unknown-kind {a table of a kind the side table does not hold fails} -body {
        ::char::side::read [save kind.tcl [string map {fall_transition cell_fall} [written]]]
    } -returnCodes error -match glob -result {*has the unknown table cell_fall}

    test side-missing-file {a missing side table fails} -body {
        ::char::side::read [file join $folder none.tcl]
    } -returnCodes error -match glob -result {*cannot be read*}

    test side-garbled {a side table cut short fails} -body {
        set text [written]
        ::char::side::read [save cut.tcl [string range $text 0 [expr {[string length $text] - 8}]]]
    } -returnCodes error -match glob -result {*is not a Tcl dict*}

    test side-missing-kind {a side table without its fall table fails} -body {
        set lines [split [written] \n]
        set first [lsearch -regexp $lines {^ +fall_transition \{}]
        set indent [string repeat " " [string first f [lindex $lines $first]]]
        set last [lsearch -start $first -exact $lines "$indent\}"]
        ::char::side::read [save nofall.tcl [join [lreplace $lines $first $last] \n]]
    } -returnCodes error -match glob -result {*fall_transition is missing}

    test side-not-a-number {a value that is not a number fails} -body {
        ::char::side::read [save word.tcl [string map {0.0710000000 0.07l0000000} [written]]]
    } -returnCodes error -match glob -result {*holds '0.07l0000000', which is not a number}

    test side-short-row {a row of the wrong length fails} -body {
        ::char::side::read [save short.tcl [string map {{0.0310000000 0.0410000000 0.0710000000} {0.0310000000 0.0410000000}} [written]]]
    } -returnCodes error -match glob -result {*row of 2 entries for 3 points of index_2}

    test side-thresholds {a side table of another lower threshold fails} -body {
        ::char::side::read [save thresholds.tcl [string map {{slew_lower_threshold_pct 10} {slew_lower_threshold_pct 20}} [written]]]
    } -returnCodes error -match glob -result {*from 20% to 90%, not 10% to 90%}

    test side-upper-threshold {a side table of another upper threshold fails} -body {
        ::char::side::read [save upper.tcl [string map {{slew_upper_threshold_pct 90} {slew_upper_threshold_pct 80}} [written]]]
    } -returnCodes error -match glob -result {*from 10% to 80%, not 10% to 90%}

    test side-nan {a value that Tcl reads as a double but is no number fails} -body {
        ::char::side::read [save nan.tcl [string map {0.0710000000 NaN} [written]]]
    } -returnCodes error -match glob -result {*holds 'NaN', which is not a number}

    test side-no-cells {a side table without its cells fails} -body {
        set text [written]
        ::char::side::read [save nocells.tcl [string range $text 0 [expr {[string first "cells \{" $text] - 1}]]]
    } -returnCodes error -match glob -result {*has no cells}

    test side-compare-equal {equal tables give no difference} {
        ::char::side::compare [tables] [tables] 0.01 0.0005
    } {}

    test side-compare-share {an entry just past 1% differs, in both orders, and one just inside does not} {
        list [llength [::char::side::compare [tables] [tables 1 2 0.07172] 0.01 0.0005]] \
            [llength [::char::side::compare [tables 1 2 0.07172] [tables] 0.01 0.0005]] \
            [::char::side::compare [tables] [tables 1 2 0.07170] 0.01 0.0005] \
            [::char::side::compare [tables 1 2 0.07170] [tables] 0.01 0.0005]
    } {1 1 {} {}}

    test side-compare-floor {an entry just past 0.5 ps differs, in both orders, and one just inside does not} {
        list [llength [::char::side::compare [tables] [tables 0 0 0.01151] 0.01 0.0005]] \
            [llength [::char::side::compare [tables 0 0 0.01151] [tables] 0.01 0.0005]] \
            [::char::side::compare [tables] [tables 0 0 0.01149] 0.01 0.0005] \
            [::char::side::compare [tables 0 0 0.01149] [tables] 0.01 0.0005]
    } {1 1 {} {}}

    test side-compare-reference {the share is taken of the first value, which is the reference} {
        list [llength [::char::side::compare [tables] [tables 1 2 0.071715] 0.01 0.0005]] \
            [llength [::char::side::compare [tables 1 2 0.071715] [tables] 0.01 0.0005]]
    } {1 0}

    test side-compare-bad-bound {a share without a floor fails} -body {
        ::char::side::compare [tables] [tables] 0.01 ""
    } -returnCodes error -match glob -result {*both numbers or both empty*}

    test side-compare-names-entry {a difference names the table and the point} {
        ::char::side::compare [tables] [tables 1 2 0.08] 0.01 0.0005
    } {{test_cell Y A rise_transition at (0.1, 0.01): 0.071 against 0.08}}

    test side-compare-missing {a table missing from either side differs} {
        set one [tables]
        set other [tables]
        dict unset other test_cell Y A fall_transition
        list [::char::side::compare $one $other 0.01 0.0005 {committed rebuilt}] [::char::side::compare $other $one 0.01 0.0005 {committed rebuilt}]
    } {{{test_cell Y A fall_transition is missing from rebuilt}} {{test_cell Y A fall_transition is missing from committed}}}

    test side-compare-index {an index point that differs fails even with equal values} {
        set other [tables]
        dict set other test_cell Y A rise_transition index_2 {0.0005 0.0021 0.01}
        ::char::side::compare [tables] $other "" ""
    } {{test_cell Y A rise_transition: index_2 holds 0.002 against 0.0021}}

    test side-compare-index-count {an index of another length fails} {
        set other [tables]
        dict set other test_cell Y A rise_transition index_1 {0.01}
        dict set other test_cell Y A rise_transition values {{0.011 0.021 0.051}}
        ::char::side::compare [tables] $other 0.01 0.0005
    } {{test_cell Y A rise_transition: index_1 has 2 points against 1}}

    # The committed sample and the one that make built
    variable committed [file join $::root lib $library.lib]
    variable built [file join $::root build lib $library.lib]

    # Read a Liberty file's tables
    proc liberty {path} {
        set channel [open $path r]
        set text [read $channel]
        close $channel
        return [::char::liberty::tables $text]
    }

    # Give the time floor of 0.5 ps in the side table's time unit
    proc floor {side} {
        return [expr {0.5e-12 / [::char::header::unit [dict get $side time_unit] s time_unit]}]
    }

    test side-built-indexes {the built side table has the indexes of every transition table of the built Liberty} {
        ::char::side::compare [::char::side::liberty_indexes [liberty $built]] \
            [dict get [::char::side::read [::char::side::path $built]] cells] "" ""
    } {}

    test side-committed-indexes {the committed side table has the indexes of every transition table of the committed Liberty} {
        ::char::side::compare [::char::side::liberty_indexes [liberty $committed]] \
            [dict get [::char::side::read [::char::side::path $committed]] cells] "" ""
    } {}

    test side-rebuilt {the committed side table equals the rebuilt one within 1% or 0.5 ps at every entry} {
        set old [::char::side::read [::char::side::path $committed]]
        set new [::char::side::read [::char::side::path $built]]
        list [dict get $old time_unit] [dict get $new time_unit] \
            [::char::side::compare [dict get $old cells] [dict get $new cells] 0.01 [floor $new] {committed rebuilt}]
    } {1ns 1ns {}}

    # Give what ties a side table to the Liberty beside it: whether it names
    # that Liberty's SHA-256, and whether its units are the Liberty's.
    proc pair {liberty} {
        set channel [open $liberty r]
        set text [read $channel]
        close $channel
        set side [::char::side::read [::char::side::path $liberty]]
        set units [::char::header::read $liberty]
        list [expr {[dict get $side liberty_sha256] eq [::sha2::sha256 -hex $text]}] \
            [expr {[::char::header::unit [dict get $side time_unit] s time_unit] == [::char::header::seconds $units]}] \
            [expr {[::char::header::unit "[lindex [dict get $side capacitive_load_unit] 0][lindex [dict get $side capacitive_load_unit] 1]" f capacitive_load_unit] == [::char::header::farads $units]}]
    }

    test side-built-pair {the built side table names the built Liberty's SHA-256 and has its units} {
        pair $built
    } {1 1 1}

    test side-committed-pair {the committed side table names the committed Liberty's SHA-256 and has its units} {
        pair $committed
    } {1 1 1}

    # Read every entry of the built tables back from the measurement cache.
    # The drive resistances come from the cached search, so each point's key
    # is that of the run, and nothing is simulated. A table of several side
    # states must hold the slowest of their cached measurements. An entry may
    # differ by half the last digit that the files write.
    test side-measured {every delay, transition and 10-90 entry of the built files equals its cached measurement} -body {
        set context [::char::context $header [dict create cached_only 1]]
        set tables [liberty $built]
        set side [dict get [::char::side::read [::char::side::path $built]] cells]
        set seconds [::char::header::seconds $header]
        set wrong {}
        set count 0
        foreach cell [dict keys $::char::cells] {
            set chains [::char::chains $cell [dict get $::char::cells $cell] $header $context]
            lassign [::char::search $chains $header $context] maximum ohms
            dict for {table group} [::char::groups $chains] {
                set chain [lindex $group 0]
                set edge [dict get $chain out_edge]
                set where [list $cell [dict get $chain output] [dict get $chain pin]]
                set delays [dict get $tables {*}$where cell_$edge]
                set transitions [dict get $tables {*}$where ${edge}_transition]
                set slews [dict get $side {*}$where ${edge}_transition]
                set requests {}
                foreach state $group {
                    foreach x [dict get $delays index_1] {
                        foreach y [dict get $delays index_2] {
                            lappend requests [list $state [::char::grid::number $x] [::char::grid::number $y] [dict get $ohms [dict get $state name]]]
                        }
                    }
                }
                ::char::simulate $requests "$cell read back" readback $context
                foreach x [dict get $delays index_1] delay_row [dict get $delays values] transition_row [dict get $transitions values] slew_row [dict get $slews values] {
                    foreach y [dict get $delays index_2] delay $delay_row transition $transition_row slew $slew_row {
                        set measured [lmap state $group {
                            ::char::entries $state [::char::grid::number $x] [::char::grid::number $y] [dict get $ohms [dict get $state name]] $context
                        }]
                        foreach {name written} [list delay $delay transition $transition slew_10_90 $slew] {
                            incr count
                            set slowest [tcl::mathfunc::max {*}[lmap entries $measured {dict get $entries $name}]]
                            if {abs($written * $seconds - $slowest) > 0.51e-10 * $seconds} {
                                lappend wrong "$where $edge $name at ($x, $y): $written against $slowest"
                            }
                        }
                    }
                }
            }
        }
        puts "side: $count entries read back from the cache"
        lrange $wrong 0 4
    } -result {}

    test side-built-cells {the built side table holds every cell of char/cells.tcl} {
        expr {[lsort [dict keys [dict get [::char::side::read [::char::side::path $built]] cells]]] eq [lsort [dict keys $::char::cells]]}
    } 1
}
