# Verilog models: function, ports and the delay of each arc

namespace eval ::test::verilog {
    namespace import ::tcltest::test
    variable header [::char::header::read [file join $::env(PDK_ROOT) [::char::setting kit_lib]]]
    variable library [::char::setting library]
    variable supplies {VGND VNB VPB VPWR}

    # A stand-in cell whose table entries all differ, with rise and fall
    # tables on different grids
    variable cell [dict create name test_nand2 ports {A B VGND VNB VPB VPWR Y} \
        inputs {A {rise 0.002 fall 0.002} B {rise 0.002 fall 0.002}} \
        outputs [dict create Y [dict create function "(!(A & B))" max_capacitance 0.1 stated {0.1 0.01} timings [list \
            [dict create related_pin A timing_sense negative_unate tables [dict create \
                cell_rise {{0.01 0.1 1.5} {0.0005 0.01 0.1} {{11 12 13} {14 15 16} {17 18 19}}} \
                cell_fall {{0.01 0.05 0.1 1.5} {0.0005 0.01 0.1} {{21 22 23} {24 25 26} {27 28 29} {30 31 32}}}]] \
            [dict create related_pin B timing_sense negative_unate tables [dict create \
                cell_rise {{0.01 0.1 1.5} {0.0005 0.005 0.01 0.1} {{41 42 43 44} {45 46 47 48} {49 50 51 52}}} \
                cell_fall {{0.01 0.1 1.5} {0.0005 0.01 0.1} {{61 62 63} {64 65 66} {67 68 69}}}]]]]]]

    test verilog-expression {a Liberty function becomes a Verilog expression} {
        list [::char::verilog::expression "(!((A1 & A2) | B1))"] [::char::verilog::expression "A * B + !C ^ 1"]
    } {{(!((A1 && A2) || B1))} {A && B || !C ^ 1'b1}}

    # Liberty and Verilog's logical operators bind ^ first, where Verilog's
    # bitwise & would bind before it
    test verilog-expression-order {an exclusive or keeps Liberty's binding before and} {
        ::char::verilog::expression "A & B ^ C"
    } {A && B ^ C}

    test verilog-expression-unknown {a function with an operator that is not read fails} -body {
        ::char::verilog::expression "A % B"
    } -returnCodes error -match glob -result {*holds '%'*}

    test verilog-ports {the module has the cell's signal ports in netlist order and no supplies} {
        set text [::char::verilog::text $cell lib 1ns $supplies]
        list [regexp -inline {module test_nand2 \([^)]*\);} $text] [regexp -all -inline {(?:input|output) \w+;} $text] \
            [regexp -inline {assign Y = [^;]*;} $text] [regexp -inline {`timescale [^\n]*} $text]
    } {{{module test_nand2 (A, B, Y);}} {{input A;} {input B;} {output Y;}} {{assign Y = (!(A && B));}} {{`timescale 1ns / 1fs}}}

    test verilog-stated-entry {each delay is the cell_rise and cell_fall entry at the stated point, found in each table's own grid} {
        regexp -all -inline {\(\w+ => Y\) = \([^)]*\);} [::char::verilog::text $cell lib 1ns $supplies]
    } {{(A => Y) = (15.0000000000, 28.0000000000);} {(B => Y) = (47.0000000000, 65.0000000000);}}

    test verilog-missing-point {a table without the stated point fails} -body {
        set other $cell
        ::char::verilog::text [dict set other outputs Y stated {0.2 0.01}] lib 1ns $supplies
    } -returnCodes error -result {test_nand2 A to Y cell_rise index_1 has no point at 0.2}

    test verilog-unknown-port {a port that is neither a pin nor a supply fails} -body {
        set other $cell
        ::char::verilog::text [dict set other ports {A B C VGND VNB VPB VPWR Y}] lib 1ns $supplies
    } -returnCodes error -result {test_nand2: port C is no pin of the cell}

    # The built models
    variable built [file join $::root build verilog]

    # Give each arc of a model as related pin, output, rise and fall text
    proc arcs {path} {
        set found {}
        foreach {- related output rise fall} [regexp -all -inline {\((\w+) => (\w+)\) = \(([^,]+), ([^)]+)\);} [::char::slurp $path]] {
            lappend found [list $related $output $rise $fall]
        }
        return $found
    }

    # Find every point of a table whose entry equals value
    proc holding {table value} {
        set found {}
        set i 0
        foreach row [dict get $table values] {
            set j 0
            foreach entry $row {
                if {$entry == $value} {
                    lappend found [list [lindex [dict get $table index_1] $i] [lindex [dict get $table index_2] $j]]
                }
                incr j
            }
            incr i
        }
        return $found
    }

    # Read the points back from the Liberty: each delay must be found at the
    # middle point of the starting grid and nowhere else in its table. The
    # last load of a table is the output's max_capacitance.
    test verilog-built-entries {every built model gives each Liberty arc once, with its delays found only at the stated point} {
        set tables [::char::liberty::tables [::char::slurp [file join $::root build lib $library.lib]]]
        set points [::char::setting points]
        set middle [expr {$points / 2}]
        set slew [lindex [::char::grid::geometric [::char::setting first_slew] [::char::header::number $header default_max_transition] $points] $middle]
        set wrong {}
        set count 0
        dict for {name pins} $tables {
            set arcs [arcs [file join $built $name.v]]
            set expected {}
            dict for {output related_pins} $pins {
                dict for {related kinds} $related_pins {
                    lappend expected [list $related $output]
                }
            }
            if {[lsort [lmap arc $arcs {lrange $arc 0 1}]] ne [lsort $expected]} {
                lappend wrong "$name has the arcs [lmap arc $arcs {lrange $arc 0 1}] against $expected"
            }
            foreach arc $arcs {
                lassign $arc related output rise fall
                set maximum [lindex [dict get $tables $name $output $related cell_rise index_2] end]
                set load [lindex [::char::grid::geometric [::char::setting first_load] $maximum $points] $middle]
                foreach kind {cell_rise cell_fall} value [list $rise $fall] {
                    incr count
                    set found [holding [dict get $tables $name $output $related $kind] $value]
                    if {[llength $found] != 1 || abs([lindex $found 0 0] - $slew) > 1e-9 || abs([lindex $found 0 1] - $load) > 1e-9 * $load} {
                        lappend wrong "$name $related to $output $kind $value is found at {$found}, not at {$slew $load}"
                    }
                }
                if {$rise == $fall} {
                    lappend wrong "$name $related to $output has equal rise and fall delays $rise"
                }
            }
        }
        list $count [lrange $wrong 0 4]
    } {18 {}}
}
