# Side table of 10-90 slews and tails: writer, reader, conversion, comparison and the committed sample

namespace eval ::test::side {
    namespace import ::tcltest::test
    variable folder [file join $::root build test side]
    file delete -force $folder
    file mkdir $folder
    variable header [::char::header::read [file join $::env(PDK_ROOT) [::char::setting kit_lib]]]
    variable library [::char::setting library]

    # A one-arc cell whose 10-90 and tail tables have corners that all differ
    variable rise {{0.01 0.1} {0.0005 0.002 0.01} {{0.011 0.021 0.051} {0.031 0.041 0.071}}}
    variable fall {{0.01 0.1 1.5} {0.0005 0.01} {{0.012 0.052} {0.032 0.072} {0.2 0.4}}}
    variable rise_tail {{0.01 0.1} {0.0005 0.002 0.01} {{0.006 0.013 0.033} {0.016 0.023 0.043}}}
    variable fall_tail {{0.01 0.1 1.5} {0.0005 0.01} {{0.007 0.034} {0.017 0.044} {0.09 0.25}}}
    variable cell [dict create name test_cell \
        slew_10_90 [dict create Y [dict create A [dict create rise_transition $rise fall_transition $fall \
            rise_tail $rise_tail fall_tail $fall_tail]]]]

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
    proc written {{liberty_text "library text"}} {
        variable header
        variable cell
        return [::char::side::text lib $header [list $cell] lib.lib $liberty_text]
    }

    # Give the written side table without one table of the test cell
    proc without {kind} {
        set lines [split [written] \n]
        set first [lsearch -regexp $lines "^ +$kind \\\{"]
        set indent [string repeat " " [string first $kind [lindex $lines $first]]]
        set last [lsearch -start $first -exact $lines "$indent\}"]
        return [join [lreplace $lines $first $last] \n]
    }

    # Give a value rounded to four significant digits
    proc round {value} {
        return [format %.4g $value]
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
        set read [::jetra::side::read [save back.tcl [written]]]
        set table [dict get $read cells test_cell Y A fall_transition]
        list [dict get $read library] [expr {[dict get $read liberty_sha256] eq [::sha2::sha256 -hex "library text"]}] \
            [dict get $read time_unit] [dict get $read capacitive_load_unit] \
            [lmap value [dict get $table index_1] {expr {double($value)}}] \
            [lmap row [dict get $table values] {lmap value $row {expr {double($value)}}}] \
            [lmap value [lindex [dict get $read cells test_cell Y A rise_transition values] 1] {expr {double($value)}}]
    } {lib 1 1ns {1.0000000000 pf} {0.01 0.1 1.5} {{0.012 0.052} {0.032 0.072} {0.2 0.4}} {0.031 0.041 0.071}}

    test side-comment {the comment lines come first, name the Liberty, say what the tail tables hold and are skipped on reading} {
        set lines [split [written] \n]
        set position [lsearch -exact $lines "library lib"]
        set comments [lrange $lines 0 [expr {$position - 1}]]
        list [lindex $lines 0] [string match "*same ngspice runs as lib.lib.*" [lindex $lines 1]] \
            [llength [lsearch -all -regexp $comments {^# .*rise_tail or fall_tail table holds the output's time from 50% to 90% of the swing}]] \
            [llength [lsearch -all -regexp $comments {^#}]] $position
    } {{# lib: 10-90 output slews and output tails of the project's own sky130 cells.} 1 1 8 8}

    test side-write-read-tails {the tail tables read back with the indexes of their edge's transition table} {
        set read [::jetra::side::read [save tails.tcl [written]]]
        set found {}
        foreach edge {rise fall} {
            set tail [dict get $read cells test_cell Y A ${edge}_tail]
            set slew [dict get $read cells test_cell Y A ${edge}_transition]
            lappend found $edge [expr {[dict get $tail index_1] eq [dict get $slew index_1] && [dict get $tail index_2] eq [dict get $slew index_2]}] \
                [lmap row [dict get $tail values] {lmap value $row {expr {double($value)}}}]
        }
        list $found [dict get $read tail_lower_threshold_pct] [dict get $read tail_upper_threshold_pct]
    } {{rise 1 {{0.006 0.013 0.033} {0.016 0.023 0.043}} fall 1 {{0.007 0.034} {0.017 0.044} {0.09 0.25}}} 50 90}

    test side-write-no-tail {a cell without a tail table is not written} -body {
        set other $cell
        dict unset other slew_10_90 Y A fall_tail
        ::char::side::text lib $header [list $other] lib.lib "library text"
    } -returnCodes error -result {test_cell Y A has no side table fall_tail}

    test side-write-threshold {a library whose output threshold is not 50% gets no side table, just past it in either direction} -body {
        set found {}
        foreach level {50.01 49.99} {
            set other $header
            dict set other output_threshold_pct_fall $level
            catch {::char::side::text lib $other [list $cell] lib.lib "library text"} message
            lappend found $message
        }
        set found
    } -result {{the side table gives tails from 50%, where output_threshold_pct_fall is 50.01} {the side table gives tails from 50%, where output_threshold_pct_fall is 49.99}}

    test side-unknown-key {a side table with a key it does not define fails} -body {
        ::jetra::side::read [save key.tcl "[written]extra 1\n"]
    } -returnCodes error -match glob -result {*has the unknown key extra}

    test side-unknown-kind {a table of a kind the side table does not hold fails} -body {
        ::jetra::side::read [save kind.tcl [string map {fall_transition cell_fall} [written]]]
    } -returnCodes error -match glob -result {*has the unknown table cell_fall}

    test side-missing-file {a missing side table fails} -body {
        ::jetra::side::read [file join $folder none.tcl]
    } -returnCodes error -match glob -result {*cannot be read*}

    test side-garbled {a side table cut short fails} -body {
        set text [written]
        ::jetra::side::read [save cut.tcl [string range $text 0 [expr {[string length $text] - 8}]]]
    } -returnCodes error -match glob -result {*is not a Tcl dict*}

    test side-missing-kind {a side table without its fall table fails} -body {
        ::jetra::side::read [save nofall.tcl [without fall_transition]]
    } -returnCodes error -match glob -result {*fall_transition is missing}

    test side-missing-tail {a side table without its rise tail table fails} -body {
        ::jetra::side::read [save notail.tcl [without rise_tail]]
    } -returnCodes error -match glob -result {*test_cell Y A rise_tail is missing}

    test side-tail-not-a-number {a tail value that is not a number fails} -body {
        ::jetra::side::read [save tailword.tcl [string map {0.0440000000 0.04.40000000} [written]]]
    } -returnCodes error -match glob -result {*test_cell Y A fall_tail holds '0.04.40000000', which is not a number}

    test side-tail-infinite {a tail value too large for a double fails} -body {
        ::jetra::side::read [save tailhuge.tcl [string map {0.0440000000 1e999} [written]]]
    } -returnCodes error -match glob -result {*fall_tail holds '1e999', which is not a number}

    test side-tail-short-row {a tail row of the wrong length fails} -body {
        ::jetra::side::read [save tailshort.tcl [string map {{0.0170000000 0.0440000000} {0.0170000000}} [written]]]
    } -returnCodes error -match glob -result {*fall_tail has a row of 1 entries for 2 points of index_2}

    test side-tail-zero {a tail of zero fails, and one just above zero is read} -body {
        set found {}
        foreach value {0 1e-12} {
            catch {lindex [dict get [::jetra::side::read [save tailzero.tcl [string map [list 0.0130000000 $value] [written]]]] cells test_cell Y A rise_tail values] 0 1} result
            lappend found $result
        }
        set found
    } -match glob -result {{*rise_tail holds the time 0, which is not above zero} 1e-12}

    test side-tail-negative {a negative tail fails} -body {
        ::jetra::side::read [save tailnegative.tcl [string map {0.0130000000 -0.0130000000} [written]]]
    } -returnCodes error -match glob -result {*rise_tail holds the time -0.0130000000, which is not above zero}

    test side-row-not-list {a row that is not a Tcl list fails} -body {
        ::jetra::side::read [save row.tcl [string map [list "\{0.0310000000 0.0410000000" "\{0.0310000000 \"0.0410000000"] [written]]]
    } -returnCodes error -match glob -result {*rise_transition has the row '0.0310000000 "0.0410000000 0.0710000000', which is not a list}

    test side-index-flat {an index whose points do not strictly rise fails} -body {
        ::jetra::side::read [save flat.tcl [string map {{0.0005000000 0.0020000000 0.0100000000} {0.0005000000 0.0005000000 0.0100000000}} [written]]]
    } -returnCodes error -match glob -result {*rise_transition has index_2 values that do not rise: 0.0005000000 then 0.0005000000}

    test side-tail-lower-threshold {a side table of another tail lower threshold fails} -body {
        ::jetra::side::read [save taillower.tcl [string map {{tail_lower_threshold_pct 50} {tail_lower_threshold_pct 40}} [written]]]
    } -returnCodes error -match glob -result {*holds tails from 40% to 90%, not 50% to 90%}

    test side-tail-upper-threshold {a side table of another tail upper threshold fails} -body {
        ::jetra::side::read [save tailupper.tcl [string map {{tail_upper_threshold_pct 90} {tail_upper_threshold_pct 80}} [written]]]
    } -returnCodes error -match glob -result {*holds tails from 50% to 80%, not 50% to 90%}

    test side-tail-threshold-word {a tail threshold that is not a number fails} -body {
        ::jetra::side::read [save tailthreshold.tcl [string map {{tail_lower_threshold_pct 50} {tail_lower_threshold_pct 5O}} [written]]]
    } -returnCodes error -match glob -result {*holds tails from 5O% to 90%, not 50% to 90%}

    test side-tail-threshold-missing {a side table without its tail thresholds fails} -body {
        ::jetra::side::read [save tailnone.tcl [string map {"tail_lower_threshold_pct 50\n" ""} [written]]]
    } -returnCodes error -match glob -result {*has no tail_lower_threshold_pct}

    test side-repeated-key {a key given twice fails} -body {
        ::jetra::side::read [save twice.tcl [string map {"time_unit 1ns\n" "time_unit 1ns\ntime_unit 1ps\n"} [written]]]
    } -returnCodes error -match glob -result {*gives time_unit twice}

    test side-bad-unit {a time unit that is not one fails} -body {
        ::jetra::side::read [save unit.tcl [string map {"time_unit 1ns" "time_unit 1nz"} [written]]]
    } -returnCodes error -match glob -result {*time_unit is '1nz', which is not a unit of s}

    test side-bad-digest {a liberty_sha256 that is not a SHA-256 fails} -body {
        set text [written]
        ::jetra::side::read [save digest.tcl [string map [list [::sha2::sha256 -hex "library text"] [string repeat G 64]] $text]]
    } -returnCodes error -match glob -result {*which is not 64 lower case hex digits}

    test side-empty-cells {a side table whose cells are empty fails} -body {
        set text [written]
        ::jetra::side::read [save empty.tcl "[string range $text 0 [expr {[string first "cells \{" $text] - 1}]]cells {}\n"]
    } -returnCodes error -match glob -result {*cells is empty}

    test side-not-a-number {a value that is not a number fails} -body {
        ::jetra::side::read [save word.tcl [string map {0.0710000000 0.07l0000000} [written]]]
    } -returnCodes error -match glob -result {*holds '0.07l0000000', which is not a number}

    test side-short-row {a row of the wrong length fails} -body {
        ::jetra::side::read [save short.tcl [string map {{0.0310000000 0.0410000000 0.0710000000} {0.0310000000 0.0410000000}} [written]]]
    } -returnCodes error -match glob -result {*row of 2 entries for 3 points of index_2}

    test side-thresholds {a side table of another lower threshold fails} -body {
        ::jetra::side::read [save thresholds.tcl [string map {{slew_lower_threshold_pct 10} {slew_lower_threshold_pct 20}} [written]]]
    } -returnCodes error -match glob -result {*from 20% to 90%, not 10% to 90%}

    test side-upper-threshold {a side table of another upper threshold fails} -body {
        ::jetra::side::read [save upper.tcl [string map {{slew_upper_threshold_pct 90} {slew_upper_threshold_pct 80}} [written]]]
    } -returnCodes error -match glob -result {*from 10% to 80%, not 10% to 90%}

    test side-nan {a value that Tcl reads as a double but is no number fails} -body {
        ::jetra::side::read [save nan.tcl [string map {0.0710000000 NaN} [written]]]
    } -returnCodes error -match glob -result {*holds 'NaN', which is not a number}

    test side-no-cells {a side table without its cells fails} -body {
        set text [written]
        ::jetra::side::read [save nocells.tcl [string range $text 0 [expr {[string first "cells \{" $text] - 1}]]]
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

    # Conversion into the calculator's form
    test side-tables-keys {the converted tables are keyed by cell, output pin, input pin, edge and quantity} {
        lsort [dict keys [::jetra::side::tables [::jetra::side::read [save keys.tcl [written]]]]]
    } {{test_cell Y A fall slew_10_90} {test_cell Y A fall tail} {test_cell Y A rise slew_10_90} {test_cell Y A rise tail}}

    test side-tables-units {the converted tables are in seconds and farads, by the side table's own units} {
        set found {}
        foreach {name units} [list ns {} ps [list "time_unit 1ns" "time_unit 1ps" "1.0000000000 pf" "1 ff"]] {
            set tables [::jetra::side::tables [::jetra::side::read [save units-$name.tcl [string map $units [written]]]]]
            set slew [dict get $tables {test_cell Y A rise slew_10_90}]
            set tail [dict get $tables {test_cell Y A fall tail}]
            lappend found $name [lmap value [dict get $slew index_1] {round $value}] [lmap value [dict get $slew index_2] {round $value}] \
                [round [lindex [dict get $slew values] 1 2]] [round [lindex [dict get $tail values] 2 1]]
        }
        set found
    } {ns {1e-11 1e-10} {5e-16 2e-15 1e-14} 7.1e-11 2.5e-10 ps {1e-14 1e-13} {5e-19 2e-18 1e-17} 7.1e-14 2.5e-13}

    test side-tables-leading-zero {a word with a leading zero is read as a decimal, not as an octal integer} {
        set tables [::jetra::side::tables [::jetra::side::read [save octal.tcl [string map {"index_1 {0.0100000000 0.1000000000 1.5000000000}" "index_1 {0.0100000000 0.1000000000 010}"} [written]]]]]
        round [lindex [dict get $tables {test_cell Y A fall slew_10_90} index_1] 2]
    } 1e-08

    # Pairing with the Liberty
    test side-liberty-digest {the Liberty reader gives the SHA-256 of the file's bytes and its path} {
        set library [::jetra::liberty::library $committed]
        list [expr {[dict get $library sha256] eq [lindex [exec sha256sum $committed] 0]}] [expr {[dict get $library path] eq $committed}]
    } {1 1}

    test side-open-other {a side table written beside another Liberty text is refused with both digests} -body {
        ::jetra::side::open [save other.tcl [written]] [::jetra::liberty::library $committed]
    } -returnCodes error -match glob -result "side table * names the Liberty SHA-256 [::sha2::sha256 -hex {library text}], where $committed has [lindex [exec sha256sum $committed] 0]"

    test side-open-match {a side table written beside a Liberty text opens with that Liberty} {
        set channel [open $committed r]
        set text [read $channel]
        close $channel
        set tables [::jetra::side::open [save match.tcl [written $text]] [::jetra::liberty::library $committed]]
        round [lindex [dict get $tables {test_cell Y A rise tail} values] 1 0]
    } 1.6e-11

    test side-open-no-digest {a Liberty dict without its SHA-256 fails} -body {
        set library [::jetra::liberty::library $committed]
        dict unset library sha256
        ::jetra::side::open [save nodigest.tcl [written]] $library
    } -returnCodes error -match glob -result {*the Liberty given has no sha256}

    # Tell whether every converted table has the indexes of the Liberty's
    # transition table of its cell, pins and edge, within 1e-9 of each point
    proc same_indexes {tables library} {
        set wrong {}
        dict for {key table} $tables {
            set transition [dict get $library tables [lreplace $key end end transition]]
            foreach index {index_1 index_2} {
                foreach mine [dict get $table $index] theirs [dict get $transition $index] {
                    if {$mine eq "" || $theirs eq "" || abs($mine - $theirs) > 1e-9 * $theirs} {
                        lappend wrong "$key $index"
                        break
                    }
                }
            }
        }
        return [list [dict size $tables] [lrange $wrong 0 4]]
    }

    test side-open-committed {the committed side table opens with the committed Liberty, with its tails, and every table has its transition table's indexes} {
        set library [::jetra::liberty::library $committed]
        set tables [::jetra::side::open [::char::side::path $committed] $library]
        set transitions [llength [lsearch -all -index end [dict keys [dict get $library tables]] transition]]
        set tails [llength [lsearch -all -index end [dict keys $tables] tail]]
        lassign [same_indexes $tables $library] count wrong
        list [expr {$count == 2 * $transitions}] [expr {$tails == $transitions}] $wrong
    } {1 1 {}}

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

    test side-built-indexes {the built side table's 10-90 and tail tables have the indexes of every transition table of the built Liberty} {
        ::char::side::compare [::char::side::liberty_indexes [liberty $built]] \
            [dict get [::jetra::side::read [::char::side::path $built]] cells] "" ""
    } {}

    test side-committed-indexes {the committed side table's 10-90 and tail tables have the indexes of every transition table of the committed Liberty} {
        ::char::side::compare [::char::side::liberty_indexes [liberty $committed]] \
            [dict get [::jetra::side::read [::char::side::path $committed]] cells] "" ""
    } {}

    test side-rebuilt {the committed side table equals the rebuilt one within 1% or 0.5 ps at every entry} {
        set old [::jetra::side::read [::char::side::path $committed]]
        set new [::jetra::side::read [::char::side::path $built]]
        list [dict get $old time_unit] [dict get $new time_unit] \
            [::char::side::compare [dict get $old cells] [dict get $new cells] 0.01 [floor $new] {committed rebuilt}]
    } {1ns 1ns {}}

    # Give what ties a side table to the Liberty beside it: whether it names
    # that Liberty's SHA-256, and whether its units are the Liberty's.
    proc pair {liberty} {
        set channel [open $liberty r]
        set text [read $channel]
        close $channel
        set side [::jetra::side::read [::char::side::path $liberty]]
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
    test side-measured {every delay, transition, 10-90 and tail entry of the built files equals its cached measurement} -body {
        set context [::char::context $header [dict create cached_only 1]]
        set tables [liberty $built]
        set side [dict get [::jetra::side::read [::char::side::path $built]] cells]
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
                set tails [dict get $side {*}$where ${edge}_tail]
                set requests {}
                foreach state $group {
                    foreach x [dict get $delays index_1] {
                        foreach y [dict get $delays index_2] {
                            lappend requests [list $state [::char::grid::number $x] [::char::grid::number $y] [dict get $ohms [dict get $state name]]]
                        }
                    }
                }
                ::char::simulate $requests "$cell read back" readback $context
                foreach x [dict get $delays index_1] delay_row [dict get $delays values] transition_row [dict get $transitions values] slew_row [dict get $slews values] tail_row [dict get $tails values] {
                    foreach y [dict get $delays index_2] delay $delay_row transition $transition_row slew $slew_row tail $tail_row {
                        set measured [lmap state $group {
                            ::char::entries $state [::char::grid::number $x] [::char::grid::number $y] [dict get $ohms [dict get $state name]] $context
                        }]
                        foreach {name written} [list delay $delay transition $transition slew_10_90 $slew tail $tail] {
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

    # The tail spans 50% to 90% of the swing, inside the 10-90 window
    test side-tail-within-slew {every tail of the committed and the built side table is shorter than its 10-90 slew} {
        lmap path [list $committed $built] {
            set short {}
            set tables [::jetra::side::open [::char::side::path $path] [::jetra::liberty::library $path]]
            dict for {key table} $tables {
                if {[lindex $key end] ne "tail"} {
                    continue
                }
                set slews [dict get $tables [lreplace $key end end slew_10_90] values]
                foreach tail_row [dict get $table values] slew_row $slews {
                    foreach tail $tail_row slew $slew_row {
                        if {!($tail < $slew)} {
                            lappend short "$key: $tail s against $slew s"
                        }
                    }
                }
            }
            lrange $short 0 4
        }
    } {{} {}}

    test side-built-cells {the built side table holds every cell of char/cells.tcl} {
        expr {[lsort [dict keys [dict get [::jetra::side::read [::char::side::path $built]] cells]]] eq [lsort [dict keys $::char::cells]]}
    } 1
}
