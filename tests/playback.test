# Driver-model playback: its figures, the fit on a lumped load and on a long line

source [file join $::root study playback.tcl]
if {[info commands ::study::wire] eq ""} {
    source [file join $::root study generate.tcl]
}

namespace eval ::test::playback {
    namespace import ::tcltest::test
    variable folder [file join $::root build test playback]
    file delete -force $folder
    file mkdir $folder
    variable header [::char::header::read [file join $::env(PDK_ROOT) [::char::setting kit_lib]]]
    variable context [::study::reference::context $header [dict create workers [exec nproc] \
        runs [file join $::root build run test-playback]]]
    variable tables [::study::playback::tables $context]

    # Give a record of the comparison
    proc record {rule class error} {
        return [dict create rule $rule model pi class $class error $error]
    }

    # Tell whether a value lies within a share of a reference or within a
    # floor of it
    proc close_to {value reference share floor} {
        return [expr {abs($value - $reference) <= max($share * abs($reference), $floor)}]
    }

    puts "playback: figures"

    test playback-deviation-floor {an error is taken of the transistor delay above 40 ps, and of 40 ps below it, just past the floor either way} {
        list [format %.4f [::study::playback::deviation 110e-12 100e-12 test]] \
            [format %.4f [::study::playback::deviation 41e-12 30e-12 test]] \
            [format %.4f [::study::playback::deviation -33e-12 -30e-12 test]] \
            [format %.6f [::study::playback::deviation 40.002e-12 40.001e-12 test]] \
            [format %.6f [::study::playback::deviation 39.999e-12 39.998e-12 test]]
    } {10.0000 27.5000 -7.5000 0.002500 0.002500}

    test playback-deviation-garbled {a delay that is no number fails} -body {
        ::study::playback::deviation 1e-12 {} "case rise sink1_A"
    } -returnCodes error -result {case rise sink1_A: '' is no number}

    test playback-worst {the worst of unequal errors is found in both orders, and the first of equal magnitudes is kept} {
        list [dict get [::study::playback::worst [list [record slew far 1.0] [record slew far -3.0]]] error] \
            [dict get [::study::playback::worst [list [record slew far -3.0] [record slew far 1.0]]] error] \
            [dict get [::study::playback::worst [list [record slew far 2.0] [record slew far -2.0]]] error]
    } {-3.0 -3.0 2.0}

    test playback-figure-sinks {the class figure takes the sinks and leaves the driver pin out} {
        ::study::playback::figure [list [record slew pin 9.0] [record slew near -1.5] [record slew far 1.0]]
    } 1.5

    test playback-figure-none {a set with no sink fails} -body {
        ::study::playback::figure [list [record slew pin 9.0]]
    } -returnCodes error -result {a worst of no records}

    test playback-within {a sink at 5% is within the bound and one just past it is not, and the driver pin does not count} {
        ::study::playback::within [list [record slew far 5.0] [record slew near -5.0001] [record slew pin 9.0]]
    } 50.0

    test playback-choose-share {the rule and model with more sinks within the bound are chosen, in either order of the rules, the models and the records} {
        set records [list [record slew far 4.0] [record slew far 6.0] [record tail far 2.5] [record tail near -3.0]]
        lappend records [dict create rule tail model two_segment class far error 7.0] [dict create rule slew model two_segment class far error 1.0]
        list [::study::playback::choose $records {slew tail} {pi two_segment}] [::study::playback::choose $records {tail slew} {two_segment pi}] \
            [::study::playback::choose [lreverse $records] {slew tail} {pi two_segment}]
    } {{slew two_segment} {slew two_segment} {slew two_segment}}

    test playback-choose-worst {of equal shares the smaller worst figure decides, in either order} {
        set records [list [record slew far 1.0] [record slew far 2.0] [record tail far 1.0] [record tail far -3.0]]
        list [::study::playback::choose $records {slew tail} pi] [::study::playback::choose $records {tail slew} pi] \
            [::study::playback::choose [list [record slew far 4.0] [record slew far 1.0] [record tail far 2.0] [record tail far 6.0]] {slew tail} pi]
    } {{slew pi} {slew pi} {slew pi}}

    test playback-bench-outside-signoff {the bench fails outside signoff run, where its header is missing} -body {
        set saved [array get ::env SIGNOFF_*]
        foreach name [array names ::env SIGNOFF_*] {
            unset ::env($name)
        }
        try {
            ::study::playback::bench sky130_fd_sc_hd__inv_1 [file join $::root study ci_cases.txt] {} {}
        } finally {
            array set ::env $saved
        }
    } -returnCodes error -result {the bench runs under signoff run, which sets SIGNOFF_HEADER to a file or folder that exists}

    test playback-compare-missing {a node that the transistor run lacks fails} -body {
        set fits [dict create {rise tail pi} [dict create near sink1_A paths {sink1_A 100.0} rd 1000.0 path 100.0]]
        set played [dict create {rise tail pi} [dict create sink1_A {delay 1e-10}]]
        ::study::playback::compare {name test workload met1 driver {cell inv output Y}} $fits $played {rise {driver_Y {delay 1e-10}}}
    } -returnCodes error -result {test rise tail pi sink1_A: the transistor run has no result}

    # Second source for the fit: the fitted model on a lumped load,
    # played back in ngspice, against the table at that load. A resistor
    # of 1 mohm joins the pin to the receiver.
    puts "playback: the fitted model on a lumped load in ngspice"

    test playback-lumped {the model fitted on a lumped load gives the table's delay and 20-80 slew there within 0.5% or 0.5 ps, at both edges of two cells} -body {
        variable context
        variable tables
        set fragments {}
        set expected {}
        foreach {cell load} {sky130_fd_sc_hd__inv_1 20e-15 sky130_fd_sc_hd__inv_8 200e-15} {
            set case [dict create name lumped_[string range $cell end-4 end] workload met1 \
                driver [dict create cell $cell pin A output Y side {}] slew 50e-12 \
                receivers [list [dict create instance sink1 cell $cell pin A rise $load fall $load]] \
                tree {{r1 driver_Y sink1_A 0.001}}]
            foreach {edge in_edge} {rise fall fall rise} {
                set moments [dict create moments [list $load 0.0 0.0 0.0] pi [dict create leaf 1]]
                set fit [::jetra::driver::build $tables [list $cell Y A] $edge 50e-12 $moments pi $::jetra::driver::rule "$cell $edge"]
                set fragment [::study::reference::playback $case $in_edge $edge \
                    [dict create rd [dict get $fit rd] tr [dict get $fit tr] t0 [dict get $fit t0]] lumped $context]
                lappend fragments $fragment
                set delay [dict get [::jetra::table::lookup [dict get $tables [list $cell Y A $edge delay]] 50e-12 $load test] value]
                set slew [dict get [::jetra::table::lookup [dict get $tables [list $cell Y A $edge transition]] 50e-12 $load test] value]
                lappend expected [list [dict get $fragment id] "$cell $edge" $delay $slew]
            }
        }
        set results [::study::reference::simulate $fragments $context]
        set misses {}
        foreach item $expected {
            lassign $item id what delay slew
            set played [dict get $results $id sink1_A]
            puts [format "playback: %s delay %.3f ps against the table's %.3f ps, 20-80 slew %.3f ps against %.3f ps" $what \
                [expr {[dict get $played delay] * 1e12}] [expr {$delay * 1e12}] \
                [expr {[dict get $played slew_20_80] * 1e12}] [expr {$slew * 1e12}]]
            if {![close_to [dict get $played delay] $delay 0.005 0.5e-12] || ![close_to [dict get $played slew_20_80] $slew 0.005 0.5e-12]} {
                lappend misses $what
            }
        }
        set misses
    } -result {}

    # The fitted model of inv_1 into 1,000 um of met1, ten pi sections to
    # one inv_1 receiver, against the transistor run at the far sink. Rd
    # is the share of the model that the long line sees, so Rd doubled must
    # miss the bound that the fitted Rd meets. Rd halved is printed beside
    # it. On this line it stays inside the bound, so only the hand
    # calculation of the rule holds Rd from below.
    puts "playback: inv_1 into 1,000 um of met1 against the transistor"

    # Write the line as a case of the study's form
    proc line_case {} {
        variable folder
        variable context
        set place [file join $folder met1 inv_1_1000um]
        file mkdir $place
        lassign [::study::segment [::study::wire met1 sky130A] 100.0] ohms farads
        set pin [dict get $context liberty inputs sky130_fd_sc_hd__inv_1 A]
        set nodes [list driver_Y {*}[lmap k {1 2 3 4 5 6 7 8 9} {string cat net_ $k}] sink1_A]
        set names [list *2:Y {*}[lmap k {1 2 3 4 5 6 7 8 9} {string cat *1: $k}] *3:A]
        set spice [list "* inv_1 into 1,000 um of met1, written by tests/playback.test"]
        set caps {}
        set resistors {}
        foreach k {0 1 2 3 4 5 6 7 8 9 10} {
            set share [expr {$k == 0 || $k == 10 ? 0.5 : 1.0}]
            lappend spice [format "c%d %s 0 %.6g" [expr {$k + 1}] [lindex $nodes $k] [expr {$share * $farads}]]
            lappend caps [format "%d %s %.6g" [expr {$k + 1}] [lindex $names $k] [expr {$share * $farads * 1e12}]]
        }
        foreach k {1 2 3 4 5 6 7 8 9 10} {
            lappend spice [format "r%d %s %s %.6g" $k [lindex $nodes [expr {$k - 1}]] [lindex $nodes $k] $ohms]
            lappend resistors [format "%d %s %s %.6g" $k [lindex $names [expr {$k - 1}]] [lindex $names $k] $ohms]
        }
        set spef [list {*SPEF "ieee 1481-1999"} {*DESIGN "line"} {*DATE "written by tests/playback.test"} {*VENDOR "Jetra"} \
            {*PROGRAM "tests/playback.test"} {*VERSION "1"} {*DESIGN_FLOW "NAME_SCOPE LOCAL" "PIN_CAP NONE"} \
            {*DIVIDER /} {*DELIMITER :} {*BUS_DELIMITER []} {*T_UNIT 1 NS} {*C_UNIT 1 PF} {*R_UNIT 1 OHM} {*L_UNIT 1 HENRY} "" \
            {*NAME_MAP} {*1 net} {*2 driver} {*3 sink1} "" {*PORTS} {in I} "" \
            [format "*D_NET *1 %.6g" [expr {10.0 * $farads * 1e12}]] {*CONN} {*I *2:Y O *D sky130_fd_sc_hd__inv_1} \
            {*I *3:A I *D sky130_fd_sc_hd__inv_1} {*CAP} {*}$caps {*RES} {*}$resistors {*END} ""]
        ::char::write [file join $place net.sp] "[join $spice \n]\n"
        ::char::write [file join $place net.spef] [join $spef \n]
        ::char::write [file join $place net.sdc] "set_input_transition 0.05 \[get_ports in\]\n"
        ::char::write [file join $place case.tcl] [join [list "# inv_1 into 1,000 um of met1, written by tests/playback.test" \
            "name inv_1_1000um" "workload met1" "driver {cell sky130_fd_sc_hd__inv_1 pin A output Y side {}}" \
            "receivers {" "    {instance sink1 cell sky130_fd_sc_hd__inv_1 pin A rise [dict get $pin rise] fall [dict get $pin fall]}" "}" ""] \n]
        set case [::study::reference::case $folder met1/inv_1_1000um [dict get $context seconds]]
        dict set case folder $folder
        return $case
    }

    test playback-line {the fitted model of inv_1 into 1,000 um of met1 meets the far sink's transistor delay within 2% at both edges, where Rd doubled misses} -body {
        variable context
        variable tables
        set case [line_case]

        # Transistor runs
        set stages [::study::reference::fragments $case $context stage]
        set results [::study::reference::simulate $stages $context]
        foreach fragment $stages {
            dict set transistor [dict get $fragment edge] [dict get $results [dict get $fragment id]]
        }

        # Fits at Rd, twice Rd and half Rd
        set fits [::study::playback::fits $folder $case $tables [list $::jetra::driver::rule] [list $::jetra::driver::model]]
        set net [::study::ideal::net $folder $case]
        set fragments {}
        foreach edge {rise fall} {
            set fit [dict get $fits [list $edge $::jetra::driver::rule $::jetra::driver::model]]
            lassign [::study::playback::net_moments $net $edge] moments
            foreach scale {1.0 2.0 0.5} {
                set rd [expr {$scale * [dict get $fit rd]}]
                set outside {}
                set settled [::jetra::driver::settle $tables {sky130_fd_sc_hd__inv_1 Y A} $edge 50e-12 $moments \
                    $::jetra::driver::model $rd "line $edge" outside]
                lappend fragments [::study::reference::playback $case [dict get $fit in_edge] $edge \
                    [dict create rd $rd tr [dict get $settled tr] t0 [dict get $settled t0]] "rd $scale" $context]
            }
        }
        set results [::study::reference::simulate $fragments $context]
        set found {}
        foreach fragment $fragments {
            set edge [dict get $fragment edge]
            set played [dict get $results [dict get $fragment id] sink1_A delay]
            set reference [dict get $transistor $edge sink1_A delay]
            set error [::study::playback::deviation $played $reference line]
            puts [format "playback: %s edge, %s: far sink %.2f ps against the transistor's %.2f ps, %+.2f%%" $edge [dict get $fragment state] \
                [expr {$played * 1e12}] [expr {$reference * 1e12}] $error]
            if {[dict get $fragment state] ne "rd 0.5"} {
                lappend found [expr {abs($error) <= 2.0}]
            }
        }
        set found
    } -result {1 0 1 0}
}
