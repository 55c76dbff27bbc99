# SPEF reader: units, bad inputs and the routed fixture against OpenSTA

namespace eval ::test::spef {
    namespace import ::tcltest::test
    variable cases [file join $::root tests cases spef]
    variable fixture [file join $::root tests fixtures comparator_registered]
    variable folder [file join $::root build test spef]
    file delete -force $folder
    file mkdir $folder

    # Give the text of a case
    proc text {name} {
        variable cases
        set channel [open [file join $cases $name]]
        set text [read $channel]
        close $channel
        return $text
    }

    # Write a changed copy of a case and read it
    proc changed {name from to} {
        variable folder
        set text [text $name]
        if {[string first $from $text] < 0} {
            error "the case $name holds no '$from'"
        }
        set path [file join $folder bad.spef]
        set channel [open $path w]
        puts -nonewline $channel [string map [list $from $to] $text]
        close $channel
        return [::jetra::spef::read $path]
    }

    # Give a value rounded for comparison with a hand value
    proc round {value} {
        return [format %.6g $value]
    }

    puts "spef: units"

    # Every case holds 1 fF at the driver pin, 2 fF and a 1 fF coupling
    # capacitor at the inner node, 0.5 fF at the load, and 50 and 25.5 ohms
    foreach {name seconds} {units_ns_pf_ohm.spef 1e-09 units_ps_ff_kohm.spef 1e-12 units_multiplied.spef 1e-11} {
        test spef-units-$name "$name gives farads, ohms and seconds" {
            set spef [::jetra::spef::read [file join $cases $name]]
            set net [dict get $spef nets wire]
            list [round [dict get $spef units seconds]] [round [dict get $net total]] \
                [lmap node {driver:Y wire:1 load:A} {round [dict get $net capacitance $node]}] \
                [lmap resistor [dict get $net resistors] {round [lindex $resistor 2]}] \
                [dict get $net driver] [dict get $net sinks]
        } [list $seconds 4.5e-15 {1e-15 3e-15 5e-16} {50 25.5} driver:Y load:A]
    }

    test spef-coupling-factor {a coupling capacitor is grounded at its node and scaled by the factor} {
        set net [dict get [::jetra::spef::read [file join $cases units_ns_pf_ohm.spef] 0.5] nets wire]
        round [dict get $net capacitance wire:1]
    } 2.5e-15

    test spef-connection-attributes {a connection keeps its cell, coordinates and load in farads} {
        set pin [dict get [::jetra::spef::read [file join $cases units_ps_ff_kohm.spef]] nets wire pins driver:Y]
        list [dict get $pin kind] [dict get $pin direction] [dict get $pin cell] [dict get $pin coordinates] [round [dict get $pin load]]
    } {I O sky130_fd_sc_hd__inv_1 {1.0 2.0} 1e-18}

    test spef-ports {the ports keep their directions} {
        dict get [::jetra::spef::read [file join $cases units_ns_pf_ohm.spef]] ports
    } {in I out O}

    puts "spef: bad inputs"

    # Each bad input changes one line of the NS, PF and OHM case
    foreach {name from to message} {
        truncated {*END} {} {*bad.spef:37: the file ends inside \*D_NET wire without \*END}
        no-unit {*C_UNIT 1 PF} {} {*bad.spef:16: the header has no \*C_UNIT}
        unknown-unit {*T_UNIT 1 NS} {*T_UNIT 1 NOKIT} {*bad.spef:11: \*T_UNIT unit 'NOKIT' is not one of NS, PS}
        unparsed {*CONN} {*CONNECTIONS} {*bad.spef:26: cannot parse '\*CONNECTIONS'}
        name-map {*I *3:A I} {*I *9:A I} {*bad.spef:28: \*9 is not in \*NAME_MAP}
        zero-resistance {2 *1:1 *3:A 25.5} {2 *1:1 *3:A 0} {*bad.spef:37: the resistance 0 is not positive}
        negative-resistance {2 *1:1 *3:A 25.5} {2 *1:1 *3:A -25.5} {*bad.spef:37: the resistance -25.5 is not positive}
        negative-capacitance {3 *3:A 0.0005} {3 *3:A -0.0005} {*bad.spef:33: negative capacitance -0.0005}
        loop {2 *1:1 *3:A 25.5} "2 *1:1 *3:A 25.5\n3 *3:A *2:Y 10" {*bad.spef:37: wire: the resistor to load:A closes a loop}
        unreached {2 *1:1 *3:A 25.5} {2 *1:1 *1:2 25.5} {*bad.spef:38: wire: no resistor joins the node load:A to the driver driver:Y}
        no-driver {*I *2:Y O} {*I *2:Y I} {*bad.spef:38: wire has no driver}
        two-drivers {*I *3:A I} {*I *3:A O} {*bad.spef:38: wire has 2 drivers, *}
        other-net {3 *3:A 0.0005} {3 other:3 0.0005} {*bad.spef:33: the node other:3 is not on wire}
    } {
        test spef-bad-$name "a SPEF with the fault '$name' fails with its file and line" -body {
            changed units_ns_pf_ohm.spef $from $to
        } -returnCodes error -match glob -result $message
    }

    test spef-empty-file {an empty file fails} -body {
        set path [file join $folder empty.spef]
        close [open $path w]
        ::jetra::spef::read $path
    } -returnCodes error -match glob -result {*empty.spef:0: the header has no \*T_UNIT}

    test spef-missing-file {a missing file fails} -body {
        ::jetra::spef::read [file join $folder none.spef]
    } -returnCodes error -match glob -result {*none.spef: cannot be read}

    # The capacitors sum to 4.5 fF, so a total of 4.5045 fF is just inside
    # 0.1% and one of 4.5055 fF is just past it
    test spef-total-inside {a total just inside 0.1% of the capacitors' sum passes} {
        round [dict get [changed units_ns_pf_ohm.spef {*D_NET *1 0.0045} {*D_NET *1 0.0045045}] nets wire total]
    } 4.5045e-15

    test spef-total-past {a total just past 0.1% of the capacitors' sum fails} -body {
        changed units_ns_pf_ohm.spef {*D_NET *1 0.0045} {*D_NET *1 0.0045055}
    } -returnCodes error -match glob -result {*bad.spef:38: \*D_NET wire total 4.5055e-15 F is not the sum of its capacitors, 4.5e-15 F}

    puts "spef: the routed fixture against OpenSTA"

    # Give each net's wire capacitance as OpenSTA's report_net prints it
    # after read_spef of the same file
    proc sta_wire {} {
        variable fixture
        variable folder
        set script [file join $folder report_net.tcl]
        set channel [open $script w]
        puts $channel [join [list \
            "read_liberty [file join $::env(PDK_ROOT) sky130A libs.ref sky130_fd_sc_hd lib sky130_fd_sc_hd__tt_025C_1v80.lib]" \
            "read_verilog [file join $fixture comparator_registered.v]" \
            "link_design comparator_registered" \
            "read_spef [file join $fixture comparator_registered.spef]" \
            "foreach net \[get_nets *\] \{" \
            "    puts \"jetra net \[get_full_name \$net\]\"" \
            "    report_net -digits 10 \[get_full_name \$net\]" \
            "\}"] \n]
        close $channel
        set output [exec sta -no_init -exit $script 2>@1]
        set wire [dict create]
        set net ""
        foreach line [split $output \n] {
            if {[regexp {^jetra net (.*)$} $line -> net]} {
                continue
            }
            if {[regexp {^\s*Wire capacitance: ([-0-9.e]+)$} $line -> value]} {
                set range [split $value -]
                set low [lindex $range 0]
                set high [lindex $range end]
                if {abs($high - $low) > 1e-6 * $high} {
                    error "$net: OpenSTA gives a range of wire capacitance, $value"
                }
                dict set wire $net [expr {($low + $high) / 2.0 * 1e-12}]
            } elseif {[regexp -nocase {warning|error} $line]} {
                error "OpenSTA: $line"
            }
        }
        return $wire
    }

    test spef-fixture-openroad-sta {every net of the routed fixture has OpenSTA's wire capacitance within 0.1%} {
        set spef [::jetra::spef::read [file join $fixture comparator_registered.spef]]
        set wire [sta_wire]
        set misses {}
        set count 0
        dict for {name net} [dict get $spef nets] {
            set ours [tcl::mathop::+ 0.0 {*}[dict values [dict get $net capacitance]]]
            set plain [string map {\\ ""} $name]
            if {![dict exists $wire $plain]} {
                lappend misses "$name: OpenSTA has no such net"
                continue
            }
            set theirs [dict get $wire $plain]
            if {abs($ours - $theirs) > 1e-3 * $theirs} {
                lappend misses [format "%s: %.6g F against %.6g F" $name $ours $theirs]
            }
            incr count
        }
        puts "spef: $count of [dict size [dict get $spef nets]] nets within 0.1% of OpenSTA"
        set misses
    } {}
}

namespace delete ::test::spef
