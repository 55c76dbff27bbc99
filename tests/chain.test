# Chains, their measures and the tables they fill

namespace eval ::test::chain {
    namespace import ::tcltest::test
    variable kit [::char::header::read [file join $::env(PDK_ROOT) [::char::setting kit_lib]]]

    # A header with unequal rise and fall thresholds and a derate of 0.5
    variable header [dict merge $kit {
        input_threshold_pct_rise 40.0 input_threshold_pct_fall 60.0
        output_threshold_pct_rise 45.0 output_threshold_pct_fall 55.0
        slew_lower_threshold_pct_rise 10.0 slew_lower_threshold_pct_fall 30.0
        slew_upper_threshold_pct_rise 90.0 slew_upper_threshold_pct_fall 70.0
        slew_derate_from_library 0.5
    }]
    variable context [::char::context $header {}]
    variable chains [::char::chains sky130_fd_sc_hd__inv_1 {inputs {A} outputs {Y "(!A)"}} $header $context]

    test chain-edges {an inverter has a rising and a falling chain with opposite input edges} {
        lmap chain $chains {list [dict get $chain in_edge] [dict get $chain out_edge] [dict get $chain sense]}
    } {{fall rise negative_unate} {rise fall negative_unate}}

    test chain-levels {each chain takes the input threshold of its input edge and the output thresholds of its output edge} {
        lmap chain $chains {dict get $chain levels}
    } {{0.6 0.45 0.1 0.9} {0.4 0.55 0.3 0.7}}

    test chain-ramp {the ramp lasts the slew times the derate over the input edge's slew thresholds} {
        lmap chain $chains {dict get $chain ramp_share}
    } {1.25 0.625}

    test chain-lines {a point's ramp, load, stop time, step and measures} {
        set lines [::char::lines [lindex $chains 1] 0.1 0.001 1000 400 $context]
        lrange $lines 0 5
    } [list {echo "jetra begin 0.1:0.001"} {alter @vin[pwl] = [ 0 0 2e-11 0 8.25e-11 1.8 ]} {alter cload c=1e-15} \
        {tran 1.6625e-13 1.925e-10 0 1.6625e-13} \
        {meas tran jetra_delay trig v(a) val=0.72 RISE=1 targ v(y) val=0.99 FALL=1} \
        {meas tran jetra_transition trig v(y) val=1.26 FALL=1 targ v(y) val=0.54 FALL=1}]

    test chain-falling-input {a falling input ramps down from the supply} {
        lindex [::char::lines [lindex $chains 0] 0.1 0.001 1000 400 $context] 1
    } {alter @vin[pwl] = [ 0 1.8 2e-11 1.8 1.45e-10 0 ]}

    test chain-sources {the deck ties the supplies and wells from the voltage map} {
        regexp -all -inline {vsupply_\S+ \S+ 0 \S+} [dict get [lindex $chains 0] template]
    } {{vsupply_vgnd vgnd 0 0.0000000000} {vsupply_vnb vnb 0 0.0000000000} {vsupply_vpb vpb 0 1.8000000000} {vsupply_vpwr vpwr 0 1.8000000000}}

    test chain-side-input {a NAND2 chain holds its other input at its sensitising level} {
        set netlists [file join $::root build test chain]
        file mkdir $netlists
        set channel [open [file join $netlists test_nand2.spice] w]
        puts $channel ".subckt test_nand2 A B VGND VNB VPB VPWR Y\n.ends"
        close $channel
        set nand [::char::chains test_nand2 {inputs {A B} outputs {Y "(!(A & B))"}} $kit [dict merge $context [dict create netlists $netlists]]]
        list [llength $nand] [regexp -all -inline {vside_\S+ \S+ 0 \S+} [dict get [lindex $nand 0] template]] \
            [regexp -all -inline {vside_\S+ \S+ 0 \S+} [dict get [lindex $nand 2] template]]
    } {4 {{vside_b b 0 1.8}} {{vside_a a 0 1.8}}}

    # Give the chains of a stand-in AOI21 netlist
    proc a21oi {} {
        variable kit
        variable context
        set netlists [file join $::root build test chain]
        file mkdir $netlists
        set channel [open [file join $netlists test_a21oi.spice] w]
        puts $channel ".subckt test_a21oi A1 A2 B1 VGND VNB VPB VPWR Y\n.ends"
        close $channel
        ::char::chains test_a21oi {inputs {A1 A2 B1} outputs {Y "(!((A1&A2) | B1))"}} $kit [dict merge $context [dict create netlists $netlists]]
    }

    test chain-side-states {each side state of the AOI21's B1 arc is a chain of its own, with its own sources, name and key, and all share the arc's table} {
        set b1 [lmap chain [a21oi] {
            if {[dict get $chain pin] ne "B1" || [dict get $chain out_edge] ne "fall"} continue
            set chain
        }]
        set digests [lsort -unique [lmap chain $b1 {dict get $chain digest}]]
        list [llength [a21oi]] [llength $digests] [lsort -unique [lmap chain $b1 {dict get $chain table}]] \
            [lmap chain $b1 {dict get $chain name}] \
            [lmap chain $b1 {regexp -all -inline {vside_\S+ \S+ 0 \S+} [dict get $chain template]}]
    } {10 3 {{test_a21oi B1 rise Y fall}} {{test_a21oi B1 rise Y fall at A1=0 A2=0} {test_a21oi B1 rise Y fall at A1=1 A2=0} {test_a21oi B1 rise Y fall at A1=0 A2=1}} {{{vside_a1 a1 0 0} {vside_a2 a2 0 0}} {{vside_a1 a1 0 1.8} {vside_a2 a2 0 0}} {{vside_a1 a1 0 0} {vside_a2 a2 0 1.8}}}}

    test chain-one-state-name {an arc with one sensitising side state keeps the table's name for its chain} {
        set a1 [lindex [a21oi] 0]
        list [dict get $a1 name] [dict get $a1 table] [dict get $a1 folder]
    } {{test_a21oi A1 fall Y rise} {test_a21oi A1 fall Y rise} test_a21oi/A1-Y-rise}

    test chain-state-folders {each side state runs in its own folder} {
        lsort [lmap chain [a21oi] {dict get $chain folder}]
    } {test_a21oi/A1-Y-fall test_a21oi/A1-Y-rise test_a21oi/A2-Y-fall test_a21oi/A2-Y-rise test_a21oi/B1-Y-fall-A1=0-A2=0 test_a21oi/B1-Y-fall-A1=0-A2=1 test_a21oi/B1-Y-fall-A1=1-A2=0 test_a21oi/B1-Y-rise-A1=0-A2=0 test_a21oi/B1-Y-rise-A1=0-A2=1 test_a21oi/B1-Y-rise-A1=1-A2=0}

    # Slowest side state of a table point
    test chain-slowest-both-orders {each quantity takes its largest value over the states, whichever state comes first} {
        set first {delay 2e-11 transition 5e-11 slew_10_90 7e-11 capacitance 2e-15}
        set second {delay 3e-11 transition 4e-11 slew_10_90 8e-11 capacitance 1e-15}
        list [::char::slowest [list $first $second]] [::char::slowest [list $second $first]]
    } {{delay 3e-11 transition 5e-11 slew_10_90 8e-11 capacitance 2e-15} {delay 3e-11 transition 5e-11 slew_10_90 8e-11 capacitance 2e-15}}

    test chain-slowest-three {the slowest of three states is found in the middle} {
        dict get [::char::slowest {{delay 1} {delay 3} {delay 2}}] delay
    } 3

    test chain-slowest-none {a table point without a measured state fails} -body {
        ::char::slowest {}
    } -returnCodes error -result {a table point has no measured side state}

    test chain-slowest-missing {a state that lacks a quantity fails} -body {
        ::char::slowest {{delay 1 transition 2} {delay 2}}
    } -returnCodes error -match glob -result {side states measured delay against delay transition}

    test chain-slowest-garbled {a state with a value that is not a number fails} -body {
        ::char::slowest {{delay 1} {delay 2x}}
    } -returnCodes error -match glob -result {*delay as '2x', which is not a number}

    test chain-slowest-nan {a first state measured as NaN fails, though Tcl reads it as a double} -body {
        ::char::slowest {{delay NaN} {delay 2}}
    } -returnCodes error -match glob -result {*delay as 'NaN', which is not a number}

    # Fill the tables from stand-in measurements that tell every quantity and edge apart
    proc stand_in {body} {
        rename ::char::entries ::test::chain::entries
        proc ::char::entries {chain slew load ohms context} {
            set rising [expr {[dict get $chain out_edge] eq "rise"}]
            set sum [expr {($slew + $load) * 1e-9}]
            dict create delay [expr {($rising ? 1 : 2) * $sum}] transition [expr {($rising ? 3 : 4) * $sum}] \
                slew_10_90 [expr {($rising ? 7 : 8) * $sum}] tail [expr {($rising ? 9 : 10) * $sum}] \
                capacitance [expr {([dict get $chain in_edge] eq "rise" ? 5 : 6) * 1e-15}]
        }
        try {
            return [uplevel 1 $body]
        } finally {
            rename ::char::entries {}
            rename ::test::chain::entries ::char::entries
        }
    }

    test chain-tables {delays, transitions and 10-90 slews of each edge land in their own tables, and capacitances by input edge} {
        set grids [dict create]
        set ohms [dict create]
        foreach chain $chains {
            dict set grids [dict get $chain name] {index1 {0.01 1.5} index2 {0.0005 0.1} starting {{0.01 1.5} {0.0005 0.1}} passes 1 misses 0 worst {0 0}}
            dict set ohms [dict get $chain name] 1000
        }
        set notes {}
        set data [stand_in {::char::cell_data sky130_fd_sc_hd__inv_1 {inputs {A} outputs {Y "(!A)"}} $chains $grids 0.1 $ohms $context notes}]
        set timing [lindex [dict get $data outputs Y timings] 0]
        set found {}
        foreach kind {cell_rise rise_transition cell_fall fall_transition} {
            lappend found $kind [format %.4f [lindex [dict get $timing tables $kind] 2 0 0]]
        }
        foreach kind {rise_transition fall_transition} {
            lappend found 10_90_$kind [format %.4f [lindex [dict get $data slew_10_90 Y A $kind] 2 0 0]]
        }
        set loads [lmap {edge farads} [dict get $data inputs A] {list $edge [format %.4f $farads]}]
        list $found $loads [dict get $data outputs Y max_capacitance] [lmap note $notes {lrange $note 0 6}]
    } {{cell_rise 0.0105 rise_transition 0.0315 cell_fall 0.0210 fall_transition 0.0420 10_90_rise_transition 0.0735 10_90_fall_transition 0.0840} {{fall 0.0060} {rise 0.0050}} 0.1 {{sky130_fd_sc_hd__inv_1 A Y rise 1 2 2} {sky130_fd_sc_hd__inv_1 A Y fall 1 2 2}}}
}

namespace eval ::test::chain {
    # Fill the tables from stand-in measurements in which a different side
    # state is slowest at different points, and the delay and the transition
    # of one point can come from different states. The state's weight is the
    # A1 level plus twice the A2 level.
    proc stand_in_states {body} {
        rename ::char::entries ::test::chain::entries
        proc ::char::entries {chain slew load ohms context} {
            set state [dict get $chain state]
            set weight [expr {([dict exists $state A1] ? [dict get $state A1] : 0) + 2 * ([dict exists $state A2] ? [dict get $state A2] : 0)}]
            dict create delay [expr {($slew * (1 + $weight) + $load * (3 - $weight)) * 1e-9}] \
                transition [expr {($load * 2 * (1 + $weight) + $slew * (3 - $weight)) * 1e-9}] \
                slew_10_90 [expr {($slew + $load) * (1 + $weight) * 1e-9}] \
                tail [expr {($slew + $load) * (1 + $weight) * 0.5e-9}] \
                capacitance [expr {(1 + $weight) * 1e-15}]
        }
        try {
            return [uplevel 1 $body]
        } finally {
            rename ::char::entries {}
            rename ::test::chain::entries ::char::entries
        }
    }

    test chain-tables-slowest {a table of several side states holds the slowest of them at each point, quantity by quantity} {
        set states [a21oi]
        set grids [dict create]
        set ohms [dict create]
        foreach chain $states {
            dict set grids [dict get $chain table] {index1 {0.01 1.5} index2 {0.0005 0.1} starting {{0.01 1.5} {0.0005 0.1}} passes 1 misses 0 worst {0 0}}
            dict set ohms [dict get $chain name] 1000
        }
        set notes {}
        set a21oi_context [dict merge $context [dict create netlists [file join $::root build test chain]]]
        set data [stand_in_states {::char::cell_data test_a21oi {inputs {A1 A2 B1} outputs {Y "(!((A1&A2) | B1))"}} $states $grids 0.1 $ohms $a21oi_context notes}]
        set timing [lindex [dict get $data outputs Y timings] 2]
        set found [list [dict get $timing related_pin]]
        foreach kind {cell_fall fall_transition} {
            lappend found $kind [lmap row [lindex [dict get $timing tables $kind] 2] {lmap value $row {format %.4f $value}}]
        }
        lappend found 10_90 [lmap row [lindex [dict get $data slew_10_90 Y B1 fall_transition] 2] {lmap value $row {format %.4f $value}}]
        set loads [lmap {edge farads} [dict get $data inputs B1] {list $edge [format %.4f $farads]}]
        list $found $loads [lmap note $notes {lrange $note 0 4}]
    } {{B1 cell_fall {{0.0305 0.3100} {4.5005 4.6000}} fall_transition {{0.0310 0.6100} {4.5010 4.7000}} 10_90 {{0.0315 0.3300} {4.5015 4.8000}}} {{fall 0.0030} {rise 0.0030}} {{test_a21oi A1 Y rise 1} {test_a21oi A1 Y fall 1} {test_a21oi A2 Y rise 1} {test_a21oi A2 Y fall 1} {test_a21oi B1 Y rise 3} {test_a21oi B1 Y fall 3}}}
}
