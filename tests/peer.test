# CharLib peer: Liberty reader, comparison and report

source [file join $::root peer peer.tcl]

namespace eval ::test::peer {
    namespace import ::tcltest::test

    # A Jetra library with one arc, whose table entries all differ
    variable jetra {
library ("jetra_test") {
    time_unit : "1ns";
    capacitive_load_unit (1, pf);
    slew_lower_threshold_pct_rise : 20.0;
    slew_upper_threshold_pct_rise : 80.0;
    slew_lower_threshold_pct_fall : 20.0;
    slew_upper_threshold_pct_fall : 80.0;
    default_max_transition : 1.5;
    cell ("test_inv") {
        pin ("A") {
            direction : "input";
        }
        pin ("Y") {
            max_capacitance : 0.1;
            timing () {
                related_pin : "A";
                cell_rise ("del_1_2_2") {
                    index_1 ("0.0100000000, 0.1000000000");
                    index_2 ("0.0005000000, 0.0100000000");
                    values ("0.0100000000, 0.0200000000", \
                        "0.0300000000, 0.0400000000");
                }
                cell_fall ("del_1_2_2") {
                    index_1 ("0.0100000000, 0.1000000000");
                    index_2 ("0.0005000000, 0.0100000000");
                    values ("0.0500000000, 0.0600000000", \
                        "0.0700000000, 0.0800000000");
                }
                rise_transition ("del_1_2_2") {
                    index_1 ("0.0100000000, 0.1000000000");
                    index_2 ("0.0005000000, 0.0100000000");
                    values ("0.0110000000, 0.0210000000", \
                        "0.0310000000, 0.0410000000");
                }
                fall_transition ("del_1_2_2") {
                    index_1 ("0.0100000000, 0.1000000000");
                    index_2 ("0.0005000000, 0.0100000000");
                    values ("0.0510000000, 0.0610000000", \
                        "0.0710000000, 0.0810000000");
                }
            }
        }
    }
}
}

    # The same arc as CharLib writes it: names in capitals, the slew index as
    # the whole ramp (the Liberty's over 0.6), cell_rise off by +1%, -3%, +2%
    # and +10% at its four points and rise_transition by -1/11 at its first
    variable charlib {
library (peer_test) {
  time_unit : "1ns";
  capacitive_load_unit : "1pF";
  slew_upper_threshold_pct_rise : 80;
  slew_lower_threshold_pct_rise : 20;
  slew_upper_threshold_pct_fall : 80;
  slew_lower_threshold_pct_fall : 20;
  /* TEST_INV */
  cell (TEST_INV) {
    pin (Y) {
      timing () {
        related_pin : "A";
        cell_rise (delay_template_2x2) {
          index_1 ("0.0166666667, 0.166666667");
          index_2 ("0.0005, 0.01");
          values ( \
            "0.010100, 0.019400", \
            "0.030600, 0.044000");
        }
        rise_transition (delay_template_2x2) {
          index_1 ("0.0166666667, 0.166666667");
          index_2 ("0.0005, 0.01");
          values ( \
            "0.010000, 0.021000", \
            "0.031000, 0.041000");
        }
        cell_fall (delay_template_2x2) {
          index_1 ("0.0166666667, 0.166666667");
          index_2 ("0.0005, 0.01");
          values ( \
            "0.050000, 0.060000", \
            "0.070000, 0.080000");
        }
        fall_transition (delay_template_2x2) {
          index_1 ("0.0166666667, 0.166666667");
          index_2 ("0.0005, 0.01");
          values ( \
            "0.051000, 0.061000", \
            "0.071000, 0.081000");
        }
      }
    }
  }
}
}

    # Write text to a file of the test folder and read it as a library
    variable folder [file join $::root build test peer]
    file delete -force $folder
    file mkdir $folder
    proc library {name text} {
        variable folder
        set path [file join $folder $name.lib]
        set channel [open $path w]
        puts -nonewline $channel $text
        close $channel
        return [::jetra::liberty::library $path]
    }

    # Give a table row of the comparison by key
    proc row {rows key} {
        foreach row $rows {
            if {[dict get $row key] eq $key} {
                return $row
            }
        }
        error "no row $key"
    }

    # Round a number for comparison with a hand value
    proc round {value} {
        return [format %.6g $value]
    }

    puts "peer: reading both Liberty forms"

    test peer-read-units {both unit forms are read into seconds and farads, and the slew share from the thresholds} {
        set ours [library jetra $jetra]
        set theirs [library charlib $charlib]
        list [dict get $ours seconds] [dict get $ours farads] [dict get $theirs farads] [dict get $ours share] \
            [round [dict get $ours default_max_transition]] [round [dict get $ours max_capacitance {test_inv Y}]] \
            [round [lindex [dict get $ours tables {test_inv Y A fall delay} values] 1 0]]
    } {1e-9 1e-12 1e-12 0.6 1.5e-09 1e-13 7e-11}

    test peer-read-keys {every timing table is keyed by cell, pin, related pin, edge and quantity} {
        lsort [dict keys [dict get [library charlib $charlib] tables]]
    } {{TEST_INV Y A fall delay} {TEST_INV Y A fall transition} {TEST_INV Y A rise delay} {TEST_INV Y A rise transition}}

    test liberty-read-inputs {an input pin's rise and fall capacitance are read, and its capacitance stands for both where it gives no edge} {
        set pin {direction : "input";}
        list [dict get [library edges [string map [list $pin "$pin rise_capacitance : 0.002; fall_capacitance : 0.003;"] $jetra]] inputs] \
            [dict get [library plain [string map [list $pin "$pin capacitance : 0.004;"] $jetra]] inputs] \
            [dict get [library bare $jetra] inputs]
    } {{test_inv {A {rise 2e-15 fall 3e-15}}} {test_inv {A {rise 4e-15 fall 4e-15}}} {}}

    test liberty-read-inputs-garbled {a garbled input capacitance fails} -body {
        set pin {direction : "input";}
        library bad [string map [list $pin "$pin rise_capacitance : 0.0o2; fall_capacitance : 0.003;"] $jetra]
    } -returnCodes error -match glob -result {*test_inv A rise_capacitance holds '0.0o2', which is not a number}

    test peer-read-missing {a missing library file fails} -body {
        ::jetra::liberty::library [file join $folder none.lib]
    } -returnCodes error -match glob -result {*none.lib: cannot be read}

    test peer-read-unknown-unit {an unknown time unit fails} -body {
        library bad [string map {{"1ns"} {"1nx"}} $charlib]
    } -returnCodes error -match glob -result {*unknown time unit '1nx'}

    test peer-read-missing-unit {a library without a capacitance unit fails} -body {
        library bad [string map {{capacitive_load_unit : "1pF";} {}} $charlib]
    } -returnCodes error -match glob -result {*has no capacitive_load_unit}

    test peer-read-short-row {a row with a value missing fails} -body {
        library bad [string map {{"0.010100, 0.019400"} {"0.010100"}} $charlib]
    } -returnCodes error -match glob -result {*TEST_INV Y A rise delay: a row of 1 values for 2 index_2 values}

    test peer-read-rows {a table with a row missing fails} -body {
        library bad [string map {{"0.050000, 0.060000", \
            "0.070000, 0.080000"} {"0.050000, 0.060000"}} $charlib]
    } -returnCodes error -match glob -result {*TEST_INV Y A fall delay: 1 rows of values for 2 index_1 values}

    test peer-read-garbled-value {a value that is not a number fails} -body {
        library bad [string map {0.044000 0.04x000} $charlib]
    } -returnCodes error -match glob -result {*values holds '0.04x000', which is not a number}

    test peer-read-truncated {a truncated file fails} -body {
        library bad [string range $charlib 0 [string first "        cell_fall" $charlib]]
    } -returnCodes error -match glob -result {*is not closed}

    test peer-read-twice {a table given twice fails} -body {
        library bad [string map {cell_fall cell_rise} $charlib]
    } -returnCodes error -match glob -result {*TEST_INV Y A rise delay is given twice}

    puts "peer: comparing tables"

    # The hand values: cell_rise differs by +1%, -3%, +2% and +10%, so the
    # median is 1.5% and the worst +10%, 4 ps at 0.1 ns and 10 fF
    test peer-compare-hand {the median and worst of a table match a hand calculation} {
        set row [row [::peer::compare [library jetra $jetra] [library charlib $charlib]] {test_inv Y A rise delay}]
        list [dict get $row points] [round [dict get $row median]] [round [dict get $row worst]] \
            [round [dict get $row worst_seconds]] [lmap value [dict get $row at] {round $value}]
    } {4 1.5 10 4e-12 {1e-10 1e-14}}

    test peer-compare-equal {a table that CharLib matches has no difference} {
        set row [row [::peer::compare [library jetra $jetra] [library charlib $charlib]] {test_inv Y A fall delay}]
        list [round [dict get $row median]] [round [dict get $row worst]]
    } {0 0}

    test peer-compare-transition {the transition tables compare separately from the delays} {
        set row [row [::peer::compare [library jetra $jetra] [library charlib $charlib]] {test_inv Y A rise transition}]
        list [round [dict get $row worst]] [lmap value [dict get $row at] {round $value}]
    } {-9.09091 {1e-11 5e-16}}

    # A negative Jetra delay of -10 ps against CharLib's -11 ps is -10% of
    # its magnitude, and a zero value fails
    test peer-compare-negative {a negative delay is compared as a share of its magnitude, and a zero one fails} {
        set negative [string map {{"0.0100000000, 0.0200000000"} {"-0.0100000000, 0.0200000000"}} $jetra]
        set theirs [string map {{"0.010100, 0.019400"} {"-0.011000, 0.019400"}} $charlib]
        set row [row [::peer::compare [library negative $negative] [library theirs $theirs]] {test_inv Y A rise delay}]
        set zero [string map {{"0.0100000000, 0.0200000000"} {"0.0, 0.0200000000"}} $jetra]
        list [round [dict get $row worst]] [catch {::peer::compare [library zero $zero] [library charlib $charlib]} message] $message
    } {-10 1 {test_inv Y A rise delay: Jetra's value at 1e-11 s and 5e-16 F is zero}}

    test peer-compare-swapped-edges {rise and fall delays swapped in CharLib's library show as large differences} {
        set swapped [string map {cell_rise cell_fall cell_fall cell_rise} $charlib]
        set row [row [::peer::compare [library jetra $jetra] [library swapped $swapped]] {test_inv Y A rise delay}]
        round [dict get $row worst]
    } 400

    test peer-compare-missing-arc {a table that CharLib lacks fails} -body {
        set start [string first "        cell_fall" $charlib]
        set end [string first "        fall_transition" $charlib]
        ::peer::compare [library jetra $jetra] [library short [string replace $charlib $start [expr {$end - 1}] ""]]
    } -returnCodes error -result {CharLib's library has no table for test_inv Y A fall delay}

    test peer-compare-extra-arc {a table that only CharLib gives fails} -body {
        ::peer::compare [library jetra [string map {cell_fall cell_fill} $jetra]] [library charlib $charlib]
    } -returnCodes error -result {CharLib gives test_inv Y A fall delay, which Jetra's library does not}

    test peer-compare-ramp-index {a slew index taken as the Liberty's, not the whole ramp, is off the grid and fails} -body {
        ::peer::compare [library jetra $jetra] [library flat [string map {0.0166666667 0.01 0.166666667 0.1} $charlib]]
    } -returnCodes error -match glob -result {*the slew 6e-12 is not a point of Jetra's table}

    test peer-position-limit {a point within the relative tolerance is found, one just past it is not} -body {
        list [::peer::position {1.0 2.0} [expr {2.0 * (1 + 0.99e-5)}] load] \
            [catch {::peer::position {1.0 2.0} [expr {2.0 * (1 + 1.01e-5)}] load}]
    } -result {1 1}

    test peer-worst-orders {the worst is the value of largest magnitude, in either order and either sign} {
        list [::peer::worst {2 -3}] [::peer::worst {-3 2}] [::peer::worst {3 -2}] [::peer::worst {-2 3}]
    } {1 0 0 1}

    test peer-worst-empty {the worst of no values fails} -body {
        ::peer::worst {}
    } -returnCodes error -result {the worst of no values}

    test peer-median {the median of odd and even counts} {
        list [::peer::median {5 1 3}] [::peer::median {4 1 3 2}]
    } {3 2.5}

    puts "peer: configuration and report"

    test peer-configuration {CharLib's slews are the starting grid over the slew share and its loads end at max_capacitance} {
        set text [::peer::configuration [library jetra $jetra] \
            {test_inv {inputs {A} outputs {Y "(!A)"}}} /kit/models.lib tt /run/cells]
        list [regexp -inline -line {^    slews: .*$} $text] [regexp -inline -line {^    loads: .*$} $text] \
            [regexp -inline -line {^    functions: .*$} $text] [regexp -inline -line {^    models: .*$} $text]
    } {{{    slews: [0.0166666667, 0.0384176667, 0.0885548333, 0.204123333, 0.470518333, 1.08457167, 2.5]}} {{    loads: [0.0005, 0.00120914, 0.00292402, 0.00707107, 0.0170998, 0.0413519, 0.1]}} {{    functions: ["Y=(!A)"]}} {{    models: ["/kit/models.lib tt"]}}}

    test peer-configuration-maximum {a cell without max_capacitance in the Jetra library fails} -body {
        ::peer::configuration [library jetra [string map {max_capacitance other_capacitance} $jetra]] \
            {test_inv {inputs {A} outputs {Y "(!A)"}}} /kit/models.lib tt /run/cells
    } -returnCodes error -result {test_inv: the Jetra library has no max_capacitance on Y}

    test peer-wrapper {the wrapper ties VPB to VPWR and VNB to VGND in the netlist's port order} {
        set text [::peer::wrapper sky130_fd_sc_hd__nand2_1 [dict get $::char::cells sky130_fd_sc_hd__nand2_1] \
            [file join $::root cells sky130_fd_sc_hd__nand2_1.spice]]
        lrange [split $text \n] 2 3
    } {{.subckt sky130_fd_sc_hd__nand2_1_peer A B Y VPWR VGND} {xcell A B VGND VGND VPWR VPWR Y sky130_fd_sc_hd__nand2_1}}

    # A worst of 5.01% is listed and one of 4.99% is not
    test peer-report-listed {a table just past the listing limit is listed as not explained, one just inside is not} {
        set rows [list \
            [dict create key {cell_a Y A rise delay} points 4 median 1.0 worst 5.01 worst_seconds 1e-12 at {1e-11 1e-15}] \
            [dict create key {cell_b Y A fall delay} points 4 median 1.0 worst -4.99 worst_seconds -1e-12 at {1e-11 1e-15}]]
        set text [::peer::report $rows {Jetra {10 2.0 1.0} CharLib {5 50.0 20.0}} "commit test on 2 cores" "commit writer"]
        regexp -all -inline -line {^- .*$} $text
    } {{- cell_a, A to Y, rise delay, worst 5.01%. Not explained yet.}}

    test peer-report-cause {a listed table with a measured cause gives it} {
        set rows [list [dict create key {cell_a Y A rise delay} points 4 median 1.0 worst -7.5 worst_seconds 1e-12 at {1e-11 1e-15}]]
        set saved $::peer::causes
        set ::peer::causes {{cell_a A rise delay} {The cause.}}
        set text [::peer::report $rows {Jetra {10 2.0 1.0} CharLib {5 50.0 20.0}} "commit test on 2 cores" "commit writer"]
        set ::peer::causes $saved
        regexp -all -inline -line {^- .*$} $text
    } {{- cell_a, A to Y, rise delay, worst -7.50%. The cause.}}

    test peer-report-cpu {the CPU table gives each characteriser's seconds a simulation} {
        set text [::peer::report {} {Jetra {10 2.0 1.0} CharLib {5 50.0 20.0}} "commit test on 2 cores" "commit writer"]
        regexp -all -inline -line {^\| (?:Jetra|CharLib) .*$} $text
    } {{| Jetra | 10 | 2 | 0.2 | 1 |} {| CharLib | 5 | 50 | 10 | 20 |}}

    # Write a file of the test folder and give its path
    proc file_of {name text} {
        variable folder
        set path [file join $folder $name]
        set channel [open $path w]
        puts -nonewline $channel $text
        close $channel
        return $path
    }

    test peer-logs {each log gives its count of simulations} {
        list [::peer::simulations [file_of jetra.log "char: 120 points simulated, 0 from the cache, in 3.0 s\n"] jetra] \
            [::peer::simulations [file_of charlib.log "Running input_capacitance for pin A of cell X\nRunning delay X A=01 Y=10 with slew\nResults written to x\n"] charlib]
    } {120 2}

    test peer-log-cached {a Jetra run that took points from its cache fails} -body {
        ::peer::simulations [file_of jetra.log "char: 120 points simulated, 3 from the cache, in 3.0 s\n"] jetra
    } -returnCodes error -match glob -result {*3 points came from the cache*}

    test peer-log-unfinished {a CharLib log without its library line fails} -body {
        ::peer::simulations [file_of charlib.log "Running delay X A=01 Y=10 with slew\n"] charlib
    } -returnCodes error -match glob -result {*CharLib ran nothing or wrote no library}

    # Write a whole peer folder from the test libraries, with or without its run name
    proc peer_folder {name named} {
        variable folder
        variable jetra
        variable charlib
        set place [file join $folder $name]
        file mkdir [file join $place jetra] [file join $place charlib results]
        file_of $name/jetra/[::peer::setting library].lib $jetra
        file_of $name/charlib/results/[::peer::setting peer_library].lib $charlib
        file_of $name/jetra.log "char: 120 points simulated, 0 from the cache, in 3.0 s\n"
        file_of $name/charlib.log "Running delay X A=01 Y=10 with slew\nResults written to x\n"
        file_of $name/jetra.time "cpu 12.0 wall 3.0\n"
        file_of $name/charlib.time "cpu 40.0 wall 30.0\n"
        if {$named} {
            file_of $name/run.txt "commit test on 2 cores\n"
        }
        return $place
    }

    test peer-write-report {a whole peer folder gives a report that names its run and lists the +10% table} {
        set place [peer_folder whole 1]
        ::peer::write_report $place
        set channel [open [file join $place peer.md]]
        set text [read $channel]
        close $channel
        list [regexp -inline {from the run of [^,]*,} $text] [regexp -all -inline -line {^- .*$} $text]
    } {{{from the run of commit test on 2 cores,}} {{- test_inv, A to Y, rise delay, worst 10.00%. Not explained yet.} {- test_inv, A to Y, rise transition, worst -9.09%. Not explained yet.}}}

    test peer-write-report-unnamed {a peer folder without its run name fails} -body {
        ::peer::write_report [peer_folder unnamed 0]
    } -returnCodes error -match glob -result {*run.txt: cannot be read}

    test peer-times-garbled {a garbled time file fails} -body {
        ::peer::times [file_of bad.time "cpu twelve wall 3\n"]
    } -returnCodes error -match glob -result {*'cpu twelve wall 3' is not a time line}
}

namespace delete ::test::peer
