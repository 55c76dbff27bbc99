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

    test liberty-built-grids {every table starts on the first grid point and ends at its limits} {
        set maximum [lindex [all {max_capacitance : \S+;} $text] 0]
        regexp {max_capacitance : (\S+);} $maximum -> maximum
        set wrong {}
        foreach {- first last} [regexp -all -inline {index_1 \("(\d\.\d{10}),[^"]*, (\d\.\d{10})"\)} $text] {
            if {$first != 0.01 || $last != 1.5} {
                lappend wrong "index_1 $first to $last"
            }
        }
        foreach {- first last} [regexp -all -inline {index_2 \("(\d\.\d{10}),[^"]*, (\d\.\d{10})"\)} $text] {
            if {$first != 0.0005 || $last != $maximum} {
                lappend wrong "index_2 $first to $last"
            }
        }
        list [llength [all {index_1 \("\d\.\d{10}} $text]] $wrong
    } {4 {}}

    # Measure the inverter again at max_capacitance and just past it, with a
    # fresh cache and another drive resistance, so the step differs
    test liberty-max-capacitance {a second simulation holds the transition at max_capacitance within the limit, and 0.2% past it over} {
        array unset ::char::results
        regexp {max_capacitance : (\S+);} $text -> maximum
        set context [::char::context $header [dict create cache [file join $folder cache] runs [file join $folder runs] workers 2]]
        set chains [::char::chains sky130_fd_sc_hd__inv_1 {inputs {A} outputs {Y "(!A)"}} $header $context]
        set past [::char::grid::number [expr {$maximum * 1.002}]]
        set requests {}
        foreach chain $chains {
            foreach slew {0.01 1.5} {
                foreach load [list $maximum $past] {
                    lappend requests [list $chain $slew $load 2000]
                }
            }
        }
        ::char::simulate $requests again again $context
        foreach load [list $maximum $past] {
            set worst($load) 0
            foreach chain $chains {
                foreach slew {0.01 1.5} {
                    set worst($load) [expr {max($worst($load), [dict get [::char::entries $chain $slew $load 2000 $context] transition])}]
                }
            }
        }
        list [expr {$worst($maximum) <= 1.5e-9}] [expr {$worst($past) > 1.5e-9}]
    } {1 1}
}
