# Liberty writer and the written library

namespace eval ::test::liberty {
    namespace import ::tcltest::test
    variable folder [file join $::root build test liberty]
    file delete -force $folder
    file mkdir $folder
    variable kit [file join $::env(PDK_ROOT) [::char::setting kit_lib]]
    variable header [::char::header::read $kit]
    variable built [file join $::root build lib [::char::setting library].lib]

    # A one-arc cell with 2 x 3 tables
    variable table {{0.01 0.1} {0.0005 0.002 0.01} {{0.01 0.02 0.05} {0.03 0.04 0.07}}}
    variable cell [dict create name test_cell ports {A VGND VNB VPB VPWR Y} \
        inputs {A {rise 0.0021 fall 0.0019}} \
        outputs [dict create Y [dict create function "(!A)" max_capacitance 0.01 timings [list [dict create \
            related_pin A timing_sense negative_unate \
            tables [dict create cell_rise $table rise_transition $table cell_fall $table fall_transition $table]]]]]]

    # Give every match of a pattern in a text
    proc all {pattern text} {
        return [regexp -all -inline -line $pattern $text]
    }

    test liberty-header {the kit's header attributes are written unchanged} {
        set text [::char::liberty::text lib $header [list $cell] "comment"]
        set wrong {}
        foreach key $::char::liberty::copied {
            set value [dict get $header $key]
            if {[string first "    $key : $value;" $text] < 0 && [string first "    $key ($value);" $text] < 0} {
                lappend wrong $key
            }
        }
        set wrong
    } {}

    test liberty-cell {a cell's pins, capacitances, sense and tables are written} {
        set text [::char::liberty::text lib $header [list $cell] "comment"]
        list [regexp {capacitance : 0.0020000000;} $text] [regexp {rise_capacitance : 0.0021000000;} $text] \
            [regexp {timing_sense : "negative_unate";} $text] [llength [all {^\s+cell_rise \("del_1_2_3"\)} $text]] \
            [regexp {lu_table_template \("del_1_2_3"\)} $text] [regexp {max_capacitance : 0.0100000000;} $text] \
            [regexp {values \("0.0100000000, 0.0200000000, 0.0500000000", \\\n\s+"0.0300000000, 0.0400000000, 0.0700000000"\);} $text]
    } {1 1 1 1 1 1 1}

    test liberty-comment {the header comment is a C comment before the library} {
        string first "/*\n * first line\n * second\n */\nlibrary (\"lib\") \{\n" [::char::liberty::text lib $header [list $cell] "first line\nsecond"]
    } 0

    test liberty-short-row {a table row of the wrong length fails} -body {
        ::char::liberty::table cell_rise {{0.01 0.1} {0.0005 0.002} {{0.01 0.02} {0.03}}}
    } -returnCodes error -match glob -result {*row of 1 entries for 2 loads*}

    test liberty-missing-rows {a table with too few rows fails} -body {
        ::char::liberty::table cell_rise {{0.01 0.1} {0.0005 0.002} {{0.01 0.02}}}
    } -returnCodes error -match glob -result {*1 rows for 2 slews*}

    test liberty-missing-supply {a cell without a supply port fails} -body {
        ::char::liberty::cell [dict replace $cell ports {A VGND VPWR Y}]
    } -returnCodes error -match glob -result {*has no port VNB*}

    test liberty-read-back {the reader gives each written table with its indexes and values} {
        set tables [::char::liberty::tables [::char::liberty::text lib $header [list $cell] "comment"]]
        set read_table [dict get $tables test_cell Y A cell_fall]
        list [dict keys [dict get $tables test_cell Y A]] \
            [lmap value [dict get $read_table index_2] {expr {double($value)}}] \
            [lmap value [lindex [dict get $read_table values] 1] {expr {double($value)}}]
    } {{cell_rise rise_transition cell_fall fall_transition} {0.0005 0.002 0.01} {0.03 0.04 0.07}}

    # Give the test library's cell_rise group
    proc cell_rise_text {} {
        variable table
        return [::char::liberty::table cell_rise $table]
    }

    # Give the test library with one change to its text
    proc changed {from to} {
        variable header
        variable cell
        set text [::char::liberty::text lib $header [list $cell] "comment"]
        if {[string first $from $text] < 0} {
            error "the test library has no '$from'"
        }
        return [::char::liberty::tables [string map [list $from $to] $text]]
    }

    test liberty-read-semicolon {an attribute without its semicolon fails} -body {
        changed {related_pin : "A";} {related_pin : "A"}
    } -returnCodes error -match glob -result {*related_pin has no value ended by a semicolon}

    test liberty-read-unclosed {a group left open fails} -body {
        changed "    \}
\}
" "    \}
"
    } -returnCodes error -match glob -result {*not closed at the end*}

    test liberty-read-word {a value that is not a number fails} -body {
        changed 0.0700000000 0.07O0000000
    } -returnCodes error -match glob -result {*values holds '0.07O0000000', which is not a number}

    test liberty-read-short-row {a row of the wrong length fails} -body {
        changed {"0.0300000000, 0.0400000000, 0.0700000000"} {"0.0300000000, 0.0400000000"}
    } -returnCodes error -match glob -result {*row of 2 entries for 3 points of index_2}

    test liberty-read-no-index {a table without its own index_1 fails} -body {
        changed {index_1 ("0.0100000000, 0.1000000000");} {}
    } -returnCodes error -match glob -result {*cell_rise has no index_1}

    test liberty-read-falling-index {an index that does not rise fails} -body {
        changed {index_2 ("0.0005000000, 0.0020000000, 0.0100000000");} {index_2 ("0.0005000000, 0.0200000000, 0.0100000000");}
    } -returnCodes error -match glob -result {*index_2 values that do not rise: 0.0200000000 then 0.0100000000}

    test liberty-read-two-timings {two timing groups of one pin pair fail} -body {
        variable header
        set twice [dict replace $cell outputs [dict create Y [dict create function "(!A)" max_capacitance 0.01 \
            timings [lrepeat 2 [lindex [dict get $cell outputs Y timings] 0]]]]]
        ::char::liberty::tables [::char::liberty::text lib $header [list $twice] "comment"]
    } -returnCodes error -match glob -result {*test_cell Y has two timing groups related to A}

    test liberty-read-two-tables {a table given twice in one timing group fails} -body {
        changed {                cell_fall ("del_1_2_3")} "[cell_rise_text]                cell_fall (\"del_1_2_3\")"
    } -returnCodes error -match glob -result {*test_cell Y A cell_rise is given twice}

    test liberty-read-index-strings {an index of two strings fails} -body {
        changed {index_1 ("0.0100000000, 0.1000000000");} {index_1 ("0.0100000000", "0.1000000000");}
    } -returnCodes error -match glob -result {*index_1 of 2 strings, where one is read}

    test liberty-read-equal-index {an index with a repeated point fails} -body {
        changed {index_2 ("0.0005000000, 0.0020000000, 0.0100000000");} {index_2 ("0.0005000000, 0.0020000000, 0.0020000000");}
    } -returnCodes error -match glob -result {*index_2 values that do not rise: 0.0020000000 then 0.0020000000}

    test liberty-read-missing-row {a table with a row too few fails} -body {
        changed "\", \\\n                        \"0.0300000000, 0.0400000000, 0.0700000000\");" "\");"
    } -returnCodes error -match glob -result {*has 1 rows for 2 points of index_1}

    test liberty-read-nan {a value that Tcl reads as a double but is no number fails} -body {
        changed 0.0700000000 NaN
    } -returnCodes error -match glob -result {*values holds 'NaN', which is not a number}

    test liberty-read-pin-names {a pin group that names two pins fails} -body {
        changed {pin ("Y") } {pin ("Y", "Z") }
    } -returnCodes error -match glob -result {*names 2 pins, where one is read here}

    test liberty-read-comment-in-string {a comment mark inside a string is text, and comments on both sides of it are dropped} {
        set tables [changed {related_pin : "A";} {/* one */ related_pin : "A"; pg_function : "/*"; /* two */}]
        dict keys [dict get $tables test_cell Y]
    } A

    test liberty-read-open-string {a string left open fails} -body {
        changed {related_pin : "A";} {related_pin : "A;}
    } -returnCodes error -match glob -result {*string is not closed*}

    test liberty-read-comment {a comment left open fails} -body {
        ::char::liberty::tables "library (lib) \{ /* open \}"
    } -returnCodes error -match glob -result {*comment is not closed*}

    puts "liberty: driver resistance"

    variable committed [dict get [::jetra::liberty::library [file join $::root lib jetra_sky130_tt_025C_1v80.lib]] tables]

    # Give the tables of a test cell whose fall_transition has two rows, at
    # 0.01 and 0.04 ns, over loads of 1 and 2 fF
    proc two_rows {first second} {
        return [dict create {test_cell Y A fall transition} [dict create \
            index_1 {1e-11 4e-11} index_2 {1e-15 2e-15} values [list $first $second]]]
    }

    # inv_1 falling at 0.2 ns takes the row of 0.202392 ns, whose transition
    # is 0.0326345 ns at 0.0005 pF and 0.7516430 ns at 0.1769 pF:
    # (0.7516430 - 0.0326345) ns / (0.1769 - 0.0005) pF = 4076.01 ohm, and
    # 4076.01 / ln 4 = 4076.01 / 1.386294 = 2940.22 ohm
    test liberty-resistance-hand {inv_1's falling Rd at 0.2 ns matches the hand calculation from two table entries} {
        format %.6g [::jetra::liberty::resistance $committed sky130_fd_sc_hd__inv_1 Y A fall 0.2e-9]
    } 2940.22

    # The rows' slopes are 20 and 10 kohm, so each result names its row
    test liberty-resistance-midway {a slew midway between two rows in log scale takes the lower row, whichever is steeper} {
        set steep {1e-11 3e-11}
        set shallow {1e-11 2e-11}
        set found {}
        foreach rows [list [list $steep $shallow] [list $shallow $steep]] {
            foreach slew {1.999e-11 2e-11 2.001e-11} {
                set ohms [::jetra::liberty::resistance [two_rows {*}$rows] test_cell Y A fall $slew]
                lappend found [format %.6g [expr {$ohms * log(4.0)}]]
            }
        }
        set found
    } {20000 20000 10000 10000 10000 20000}

    test liberty-resistance-no-table {a cell without the edge's transition table fails with the cell named} -body {
        ::jetra::liberty::resistance $committed sky130_fd_sc_hd__inv_1 Y B fall 0.2e-9
    } -returnCodes error -result {sky130_fd_sc_hd__inv_1 B to Y fall: the library has no fall_transition table}

    test liberty-resistance-flat-row {a row that does not rise at one load fails with the cell named} -body {
        ::jetra::liberty::resistance [two_rows {1e-11 1e-11} {1e-11 3e-11}] test_cell Y A fall 1e-11
    } -returnCodes error -match glob -result {test_cell A to Y fall: the fall_transition row at the slew 1e-11 s does not rise with load, *}

    test liberty-resistance-falling-row {a row that falls with load fails, though the other row rises} -body {
        ::jetra::liberty::resistance [two_rows {1e-11 3e-11} {3e-11 2e-11}] test_cell Y A fall 4e-11
    } -returnCodes error -match glob -result {test_cell A to Y fall: the fall_transition row at the slew 4e-11 s does not rise with load, 3e-11 s at 1e-15 F then 2e-11 s at 2e-15 F}

    test liberty-resistance-one-load {a table of one load gives no slope and fails} -body {
        ::jetra::liberty::resistance [dict create {test_cell Y A fall transition} [dict create \
            index_1 {1e-11 4e-11} index_2 {1e-15} values {{1e-11} {2e-11}}]] test_cell Y A fall 1e-11
    } -returnCodes error -result {test_cell A to Y fall: the fall_transition table has 1 load, where two are needed}

    test liberty-resistance-bad-slew {a slew that is not a positive number fails} -body {
        ::jetra::liberty::resistance $committed sky130_fd_sc_hd__inv_1 Y A fall 0.0
    } -returnCodes error -result {sky130_fd_sc_hd__inv_1 A to Y fall: the slew '0.0' is not a positive number of seconds}

    test liberty-resistance-bad-edge {an edge that is neither rise nor fall fails} -body {
        ::jetra::liberty::resistance $committed sky130_fd_sc_hd__inv_1 Y A falling 0.2e-9
    } -returnCodes error -result {sky130_fd_sc_hd__inv_1 A to Y falling: the edge is neither rise nor fall}

    # The library that the characteriser wrote
    variable text ""
    if {[file exists $built]} {
        set channel [open $built r]
        set text [read $channel]
        close $channel
    }

    test liberty-built-exists {make test builds the library first} {
        expr {$text ne ""}
    } 1

    test liberty-built-header {the written header holds the kit's values} {
        list [regexp {time_unit : "1ns";} $text] [regexp {capacitive_load_unit \(1.0000000000, "pf"\);} $text] \
            [regexp {slew_lower_threshold_pct_rise : 20.000000000;} $text] [regexp {default_max_transition : 1.5000000000;} $text] \
            [regexp {nom_voltage : 1.8000000000;} $text] [regexp {operating_conditions \("tt_025C_1v80"\)} $text]
    } {1 1 1 1 1 1}

    # Give each cell of a library text with its max_capacitance
    proc maxima {text} {
        set found [dict create]
        foreach body [lrange [split [string map [list "\n    cell (\"" \u0001] $text] \u0001] 1 end] {
            regexp {^(\w+)"} $body -> name
            regexp {max_capacitance : (\S+);} $body -> maximum
            dict set found $name $maximum
        }
        return $found
    }

    test liberty-built-grids {every table of every cell starts on the first grid point and ends at its limits} {
        set tables [::char::liberty::tables $text]
        set wrong {}
        set count 0
        dict for {name maximum} [maxima $text] {
            dict for {pin related_pins} [dict get $tables $name] {
                dict for {related kinds} $related_pins {
                    dict for {kind table} $kinds {
                        incr count
                        set index1 [dict get $table index_1]
                        set index2 [dict get $table index_2]
                        if {[lindex $index1 0] != 0.01 || [lindex $index1 end] != 1.5} {
                            lappend wrong "$name $kind index_1 [lindex $index1 0] to [lindex $index1 end]"
                        }
                        if {[lindex $index2 0] != 0.0005 || [lindex $index2 end] != $maximum} {
                            lappend wrong "$name $kind index_2 [lindex $index2 0] to [lindex $index2 end]"
                        }
                    }
                }
            }
        }
        list $count $wrong
    } {36 {}}

    # Measure every cell again at max_capacitance and just past it, with a
    # fresh cache and a step from another drive resistance. The resistance
    # puts the time constant at max_capacitance near 354 ps for every cell.
    test liberty-max-capacitance {a second simulation holds the transition at max_capacitance within the limit, and 0.2% past it over} {
        array unset ::char::results
        set context [::char::context $header [dict create cache [file join $folder cache] runs [file join $folder runs] workers 2]]
        set requests {}
        set loads {}
        dict for {name maximum} [maxima $text] {
            set past [::char::grid::number [expr {$maximum * 1.002}]]
            set ohms [format %.4g [expr {354e-12 / ($maximum * 1e-12)}]]
            set chains($name) [::char::chains $name [dict get $::char::cells $name] $header $context]
            dict set loads $name [list $maximum $past $ohms]
            foreach chain $chains($name) {
                foreach slew {0.01 1.5} {
                    foreach load [list $maximum $past] {
                        lappend requests [list $chain $slew $load $ohms]
                    }
                }
            }
        }
        ::char::simulate $requests again again $context
        set found {}
        dict for {name values} $loads {
            lassign $values maximum past ohms
            foreach load [list $maximum $past] {
                set worst($load) 0
                foreach chain $chains($name) {
                    foreach slew {0.01 1.5} {
                        set worst($load) [expr {max($worst($load), [dict get [::char::entries $chain $slew $load $ohms $context] transition])}]
                    }
                }
            }
            lappend found $name [expr {$worst($maximum) <= 1.5e-9}] [expr {$worst($past) > 1.5e-9}]
        }
        set found
    } [concat {*}[lmap name [dict keys $::char::cells] {list $name 1 1}]]
}
