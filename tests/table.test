# NLDM table lookup

namespace eval ::test::table {
    namespace import ::tcltest::test
    variable folder [file join $::root build test table]
    file delete -force $folder
    file mkdir $folder
    variable library [file join $::root tests cases liberty table_3x4.lib]
    variable where "jetra_table_inv A to Y rise delay"

    # A 3 x 4 table with no two entries alike, worked in ps and fF below.
    # Slews are 10, 50 and 200 ps, loads 1, 4, 10 and 30 fF.
    variable slews {1e-11 5e-11 2e-10}
    variable loads {1e-15 4e-15 1e-14 3e-14}
    variable rows {
        {2.0e-11 3.1e-11 5.2e-11 1.2e-10}
        {2.8e-11 4.0e-11 6.3e-11 1.35e-10}
        {5.0e-11 6.6e-11 9.4e-11 1.8e-10}
    }
    variable grid [dict create index_1 $slews index_2 $loads values $rows]

    # Tell whether two values agree to a relative tolerance
    proc near {a b {share 1e-12}} {
        return [expr {abs($a - $b) <= $share * max(abs($a), abs($b))}]
    }

    # Give "near" where the lookup's value is near a hand value and the
    # value itself where not, then the outside list
    proc hand {slew load expected} {
        variable grid
        variable where
        set result [::jetra::table::lookup $grid $slew $load $where]
        set value [dict get $result value]
        return [list [expr {[near $value $expected] ? "near" : $value}] [dict get $result outside]]
    }

    # Give the grid with one key replaced
    proc changed {key value} {
        variable grid
        return [dict replace $grid $key $value]
    }

    # Give the grid with one entry replaced
    proc entry {row column value} {
        variable rows
        return [changed values [lreplace $rows $row $row [lreplace [lindex $rows $row] $column $column $value]]]
    }

    # Look a garbled table up at 20 ps and 7 fF
    proc garbled {table} {
        variable where
        return [::jetra::table::lookup $table 2e-11 7e-15 $where]
    }

    puts "table: grid points and interpolation"

    test table-grid-exact {every grid point gives its table entry exactly, inside the table} {
        set misses {}
        foreach slew $slews row $rows {
            foreach load $loads entry $row {
                set result [::jetra::table::lookup $grid $slew $load $where]
                if {[dict get $result value] != $entry || [dict get $result outside] ne ""} {
                    lappend misses "$slew s, $load F: $result"
                }
            }
        }
        puts "table: [expr {[llength $slews] * [llength $loads]}] grid points checked"
        set misses
    } {}

    # 20 ps is a quarter of the way from 10 to 50 ps, and 7 fF halfway from
    # 4 to 10 fF. Along the loads, 41.5 ps at 10 ps and 51.5 ps at 50 ps,
    # then 41.5 + 0.25 (51.5 - 41.5) = 44 ps.
    test table-inside {a point off the grid in both axes inside the table} {
        hand 2e-11 7e-15 4.4e-11
    } {near {}}

    # 125 ps is halfway from 50 to 200 ps, and 25 fF three quarters of the
    # way from 10 to 30 fF. Along the loads, 63 + 0.75 72 = 117 ps at 50 ps
    # and 94 + 0.75 86 = 158.5 ps at 200 ps, then halfway 137.75 ps.
    test table-last-intervals {a point off the grid in the last interval of both axes} {
        hand 1.25e-10 2.5e-14 1.3775e-10
    } {near {}}

    # 50 ps and 2.5 fF: halfway from 28 to 40 ps
    test table-grid-off-axis {a point on a slew of the grid and between loads interpolates along the row alone} {
        hand 5e-11 2.5e-15 3.4e-11
    } {near {}}

    puts "table: extrapolation past each edge"

    # 5 ps is -0.125 of the first slew interval. At 7 fF the rows give
    # 41.5 and 51.5 ps, so 41.5 - 0.125 10 = 40.25 ps.
    test table-below-index-1 {a slew below index_1 extrapolates from the first interval} {
        hand 5e-12 7e-15 4.025e-11
    } {near {{index_1 below}}}

    # 230 ps is 1.2 of the last slew interval. At 7 fF the rows give 51.5
    # and 80 ps, so 51.5 + 1.2 28.5 = 85.7 ps.
    test table-above-index-1 {a slew above index_1 extrapolates from the last interval} {
        hand 2.3e-10 7e-15 8.57e-11
    } {near {{index_1 above}}}

    # 0.4 fF is -0.2 of the first load interval. The rows give
    # 20 - 0.2 11 = 17.8 ps and 28 - 0.2 12 = 25.6 ps, so at 20 ps
    # 17.8 + 0.25 7.8 = 19.75 ps.
    test table-below-index-2 {a load below index_2 extrapolates from the first interval} {
        hand 2e-11 4e-16 1.975e-11
    } {near {{index_2 below}}}

    # 34 fF is 1.2 of the last load interval. The rows give
    # 52 + 1.2 68 = 133.6 ps and 63 + 1.2 72 = 149.4 ps, so at 20 ps
    # 133.6 + 0.25 15.8 = 137.55 ps.
    test table-above-index-2 {a load above index_2 extrapolates from the last interval} {
        hand 2e-11 3.4e-14 1.3755e-10
    } {near {{index_2 above}}}

    # 5 ps and 34 fF: 133.6 - 0.125 15.8 = 131.625 ps
    test table-below-1-above-2 {a slew below index_1 and a load above index_2 at once} {
        hand 5e-12 3.4e-14 1.31625e-10
    } {near {{index_1 below} {index_2 above}}}

    # 230 ps and 0.4 fF: the rows at 50 and 200 ps give 25.6 ps and
    # 50 - 0.2 16 = 46.8 ps, so 25.6 + 1.2 21.2 = 51.04 ps
    test table-above-1-below-2 {a slew above index_1 and a load below index_2 at once} {
        hand 2.3e-10 4e-16 5.104e-11
    } {near {{index_1 above} {index_2 below}}}

    test table-edges-limit {a query on each edge is inside, and one just past it is outside} {
        set found {}
        foreach {slew load} {
            1e-11 7e-15 9.9999999999e-12 7e-15
            2e-10 7e-15 2.0000000001e-10 7e-15
            2e-11 1e-15 2e-11 9.9999999999e-16
            2e-11 3e-14 2e-11 3.0000000001e-14
        } {
            lappend found [dict get [::jetra::table::lookup $grid $slew $load $where] outside]
        }
        set found
    } {{} {{index_1 below}} {} {{index_1 above}} {} {{index_2 below}} {} {{index_2 above}}}

    test table-least-rise {an index that rises by the least step of a double is taken} {
        binary scan [binary format Q 4e-15] W bits
        binary scan [binary format W [incr bits]] Q next
        set table [changed index_2 [list 1e-15 4e-15 $next 3e-14]]
        dict get [::jetra::table::lookup $table 2e-11 2e-15 $where] outside
    } {}

    puts "table: garbled tables and queries"

    test table-not-dict {a table that is not a dict fails} -body {
        garbled {index_1 {1e-11 5e-11} index_2}
    } -returnCodes error -result "$where: the table is not a dict"

    test table-no-index-1 {a table without index_1 fails} -body {
        garbled [dict remove $grid index_1]
    } -returnCodes error -result "$where: the table has no index_1"

    test table-no-index-2 {a table without index_2 fails} -body {
        garbled [dict remove $grid index_2]
    } -returnCodes error -result "$where: the table has no index_2"

    test table-no-values {a table without values fails} -body {
        garbled [dict remove $grid values]
    } -returnCodes error -result "$where: the table has no values"

    test table-index-1-one-point {an index_1 of one point fails} -body {
        garbled [dict replace $grid index_1 {1e-11} values [lrange $rows 0 0]]
    } -returnCodes error -result "$where: index_1 has 1 point, where two are needed"

    test table-index-2-empty {an empty index_2 fails} -body {
        garbled [changed index_2 {}]
    } -returnCodes error -result "$where: index_2 has 0 points, where two are needed"

    test table-index-1-falls {an index_1 that falls fails} -body {
        garbled [changed index_1 {1e-11 2e-10 5e-11}]
    } -returnCodes error -result "$where: index_1 does not rise at point 3, 2e-10 then 5e-11"

    test table-index-2-repeats {an index_2 with a repeated point fails} -body {
        garbled [changed index_2 {1e-15 4e-15 4e-15 3e-14}]
    } -returnCodes error -result "$where: index_2 does not rise at point 3, 4e-15 then 4e-15"

    test table-index-not-finite {an index_2 that ends at Inf fails, though it rises} -body {
        garbled [changed index_2 {1e-15 4e-15 1e-14 Inf}]
    } -returnCodes error -result "$where: index_2 point 4 is 'Inf', which is not a finite number"

    test table-index-not-number {an index_1 point that is not a number fails} -body {
        garbled [changed index_1 {1e-11 5e-11 200ps}]
    } -returnCodes error -result "$where: index_1 point 3 is '200ps', which is not a finite number"

    test table-index-not-list {an index that is not a list fails} -body {
        garbled [changed index_1 "1e-11 \{5e-11 2e-10"]
    } -returnCodes error -result "$where: index_1 is not a list"

    test table-too-few-rows {two rows of values for three slews fail} -body {
        garbled [changed values [lrange $rows 0 1]]
    } -returnCodes error -result "$where: 2 rows of values for 3 index_1 points"

    test table-too-many-rows {four rows of values for three slews fail} -body {
        garbled [changed values [linsert $rows end [lindex $rows end]]]
    } -returnCodes error -result "$where: 4 rows of values for 3 index_1 points"

    test table-short-row {a row of three values for four loads fails} -body {
        garbled [changed values [lreplace $rows 1 1 [lrange [lindex $rows 1] 0 2]]]
    } -returnCodes error -result "$where: row 2 holds 3 values for 4 index_2 points"

    test table-long-row {a row of five values for four loads fails} -body {
        garbled [changed values [lreplace $rows 2 2 [linsert [lindex $rows 2] end 2e-10]]]
    } -returnCodes error -result "$where: row 3 holds 5 values for 4 index_2 points"

    test table-values-not-list {values that are not a list fail} -body {
        garbled [changed values "\{2e-11 3.1e-11"]
    } -returnCodes error -result "$where: values is not a list"

    # The entry in row 3, column 1 lies outside the cell that 20 ps and
    # 7 fF use, so the whole table is checked and not only the four
    # entries of the lookup
    test table-value-nan {a NaN entry outside the looked-up cell fails} -body {
        garbled [entry 2 0 NaN]
    } -returnCodes error -result "$where: row 3 value 1 is 'NaN', which is not a finite number"

    test table-value-inf {an Inf entry fails} -body {
        garbled [entry 0 1 Inf]
    } -returnCodes error -result "$where: row 1 value 2 is 'Inf', which is not a finite number"

    test table-value-negative-inf {a -Inf entry fails} -body {
        garbled [entry 1 3 -Inf]
    } -returnCodes error -result "$where: row 2 value 4 is '-Inf', which is not a finite number"

    test table-value-not-number {an entry that is not a number fails} -body {
        garbled [entry 1 1 40ps]
    } -returnCodes error -result "$where: row 2 value 2 is '40ps', which is not a finite number"

    test table-slew-not-number {a slew that is not a number fails} -body {
        ::jetra::table::lookup $grid 20ps 7e-15 $where
    } -returnCodes error -result "$where: the slew '20ps' is not a finite number"

    test table-slew-nan {a NaN slew fails} -body {
        ::jetra::table::lookup $grid NaN 7e-15 $where
    } -returnCodes error -result "$where: the slew 'NaN' is not a finite number"

    test table-load-inf {an Inf load fails} -body {
        ::jetra::table::lookup $grid 2e-11 Inf $where
    } -returnCodes error -result "$where: the load 'Inf' is not a finite number"

    test table-load-empty {an empty load fails} -body {
        ::jetra::table::lookup $grid 2e-11 {} $where
    } -returnCodes error -result "$where: the load '' is not a finite number"

    puts "table: the record of checked tables"

    test table-garbled-again {a garbled table fails again on its second lookup} -body {
        set table [entry 2 3 NaN]
        catch {garbled $table}
        garbled $table
    } -returnCodes error -result "$where: row 3 value 4 is 'NaN', which is not a finite number"

    # With the limit set to 3, three tables fill the record and a fourth
    # empties it before it is added
    test table-record-limit {the record of checked tables holds its limit and is emptied just past it} -setup {
        set saved $::jetra::table::limit
        set ::jetra::table::limit 3
        set ::jetra::table::checked [dict create]
    } -body {
        set sizes {}
        foreach value {2.1e-11 2.2e-11 2.3e-11 2.4e-11} {
            garbled [entry 0 0 $value]
            lappend sizes [dict size $::jetra::table::checked]
        }
        set sizes
    } -cleanup {
        set ::jetra::table::limit $saved
    } -result {1 2 3 1}

    puts "table: tables by key"

    variable tables [dict create {jetra_table_inv Y A rise delay} $grid]

    test table-by-key {a stored table is given by its key} {
        expr {[::jetra::table::table $tables {jetra_table_inv Y A rise delay} $where] eq $grid}
    } 1

    test table-missing-key {a missing table fails} -body {
        ::jetra::table::table $tables {jetra_table_inv Y A fall delay} $where
    } -returnCodes error -result "$where: the library has no jetra_table_inv Y A fall delay table"

    test table-tables-not-dict {tables that are not a dict fail} -body {
        ::jetra::table::table {a b c} {jetra_table_inv Y A rise delay} $where
    } -returnCodes error -result "$where: the library's tables are not a dict"

    puts "table: against OpenSTA"

    # Points as slew in ns and load in pF: a grid point, the hand-worked
    # points inside, in the last intervals and past each edge
    variable points {
        0.05 0.01
        0.02 0.007
        0.125 0.025
        0.005 0.007
        0.23 0.007
        0.02 0.0004
        0.02 0.034
        0.005 0.034
        0.23 0.0004
    }

    # Run OpenSTA's report_dcalc on a one-gate netlist at every point. Gives
    # a list of {slew load delay transition}, OpenSTA's axis values and
    # table values in ns and pF. A line that reports a warning or an error,
    # a point with other than one delay and one transition table value, a
    # failed run or a missing end mark fails.
    proc sta_lookups {} {
        variable folder
        variable library
        variable points
        set netlist [file join $folder top.v]
        set channel [open $netlist w]
        puts $channel "module top (a, y);\n  input a;\n  output y;\n  jetra_table_inv u1 (.A(a), .Y(y));\nendmodule"
        close $channel
        set script [file join $folder report_dcalc.tcl]
        set channel [open $script w]
        puts $channel [join [list \
            "read_liberty $library" \
            "read_verilog $netlist" \
            "link_design top" \
            "foreach \{slew load\} \{$points\} \{" \
            "    puts \"jetra point \$slew \$load\"" \
            "    set_input_transition \$slew \[get_ports a\]" \
            "    set_load \$load \[get_ports y\]" \
            "    report_dcalc -from u1/A -to u1/Y -digits 10" \
            "\}" \
            "puts \"jetra end\""] \n]
        close $channel
        if {[catch {exec sta -no_init -exit $script 2>@1} output]} {
            error "OpenSTA failed: $output"
        }

        # Read each point's axis values and table values
        set found {}
        set point ""
        set ended 0
        foreach line [split $output \n] {
            if {[regexp {^jetra point } $line] || $line eq "jetra end"} {
                if {$point ne ""} {
                    if {[llength [dict get $point values]] != 2} {
                        error "OpenSTA: [llength [dict get $point values]] table values at [dict get $point query]"
                    }
                    lappend found [list [dict get $point slew] [dict get $point load] {*}[dict get $point values]]
                }
                set point [dict create query [lrange $line 2 end] slew "" load "" values {}]
                set ended [expr {$line eq "jetra end"}]
                continue
            }
            if {[regexp -nocase {warning|error} $line]} {
                error "OpenSTA: $line"
            }
            if {$point eq ""} {
                continue
            }
            if {[regexp {input_net_transition = ([-0-9.e]+)$} $line -> value]} {
                dict set point slew $value
            } elseif {[regexp {total_output_net_capacitance = ([-0-9.e]+)$} $line -> value]} {
                dict set point load $value
            } elseif {[regexp {^Table value = ([-0-9.e]+)$} $line -> value]} {
                dict lappend point values $value
            }
        }
        if {!$ended} {
            error "OpenSTA: the output has no end mark, so its last lines may be lost"
        }
        if {[llength $found] != [llength $points] / 2} {
            error "OpenSTA: [llength $found] points reported of [expr {[llength $points] / 2}]"
        }
        return $found
    }

    test table-opensta {the lookup agrees with OpenSTA's report_dcalc within 1e-6 at every point, for delay and transition} {
        set read [dict get [::jetra::liberty::library $library] tables]
        set named {}
        foreach quantity {delay transition} {
            set name "jetra_table_inv A to Y rise $quantity"
            lappend named $name [::jetra::table::table $read [list jetra_table_inv Y A rise $quantity] $name]
        }
        set misses {}
        set worst 0.0
        foreach {slew load} $points theirs [sta_lookups] {
            lassign $theirs sta_slew sta_load sta_delay sta_transition
            if {![near $sta_slew $slew 1e-6] || ![near $sta_load $load 1e-6]} {
                lappend misses "$slew ns, $load pF: OpenSTA looked up at $sta_slew ns, $sta_load pF"
                continue
            }
            foreach {name table} $named value [list $sta_delay $sta_transition] {
                set ours [dict get [::jetra::table::lookup $table [expr {$slew * 1e-9}] [expr {$load * 1e-12}] $name] value]
                set value [expr {$value * 1e-9}]
                set worst [expr {max($worst, abs($ours - $value) / abs($value))}]
                if {![near $ours $value 1e-6]} {
                    lappend misses [format "%s at %s ns, %s pF: %.10g s against OpenSTA's %.10g s" $name $slew $load $ours $value]
                }
            }
        }
        puts [format "table: %d points against OpenSTA, worst relative difference %.2g" [expr {[llength $points] / 2}] $worst]
        set misses
    } {}

    test table-read-hand {the table read from the test library gives the hand-worked values} {
        set read [dict get [::jetra::liberty::library $library] tables]
        set table [::jetra::table::table $read {jetra_table_inv Y A rise delay} $where]
        lmap {slew load expected} {2e-11 7e-15 4.4e-11 5e-12 3.4e-14 1.31625e-10} {
            near [dict get [::jetra::table::lookup $table $slew $load $where] value] $expected 1e-9
        }
    } {1 1}
}

namespace delete ::test::table
