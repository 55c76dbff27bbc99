# Jetra's commands in sta, its SDF in read_sdf, and its errors

namespace eval ::test::sta {
    namespace import ::tcltest::test
    variable folder [file join $::root build test sta]
    file delete -force $folder
    file mkdir $folder
    variable liberty [file join $::root lib jetra_sky130_tt_025C_1v80.lib]
    variable comparator [file join $::root designs comparator]
    variable case [file join $::root tests cases met1 s03_907919_light_fast]
    variable commands {jetra_read_spef jetra_calc jetra_write_sdf jetra_report_net}

    # Run a script in sta with the package loaded and give what it printed.
    # A failed run, or an output without the end mark, which a piped run
    # can lose, fails.
    proc run {name lines} {
        variable folder
        set script [file join $folder $name.tcl]
        ::char::write $script [join [list "lappend auto_path [list $::root]" "package require jetra" \
            {*}$lines {puts "jetra end"}] \n]\n
        if {[catch {exec sta -no_init -exit $script 2>@1} output]} {
            error "sta failed on $script: $output"
        }
        if {[lindex [split [string trimright $output] \n] end] ne "jetra end"} {
            error "sta on $script ended without its end mark: $output"
        }
        return $output
    }

    # Give the lines of an output that report a warning or an error
    proc complaints {output} {
        return [lsearch -all -inline -regexp [split $output \n] {(?i)warning|error}]
    }

    # Give the lines that read a design: the Liberty, a netlist and its top
    proc reading {netlist top {liberty ""}} {
        if {$liberty eq ""} {
            set liberty $::test::sta::liberty
        }
        return [list "read_liberty [list $liberty]" "read_verilog [list $netlist]" "link_design $top"]
    }

    # Give the lines that run a command and print its error, if any
    proc trying {command} {
        return [list "if \{\[catch \{$command\} message\]\} \{ puts \"jetra error: \$message\" \}"]
    }

    # Give the error lines that a run printed
    proc errors {output} {
        return [lmap line [lsearch -all -inline [split $output \n] {jetra error: *}] {
            regsub {^(Error \d+: )\S+ line \d+, } [string range $line 13 end] {\1}
        }]
    }

    # Give a file's text, or a note that it is missing
    proc text {path} {
        if {![file exists $path]} {
            return "(missing)"
        }
        return [::char::slurp $path]
    }

    ################################################################
    # The committed case

    puts "sta: the commands on the committed case met1/s03_907919_light_fast"
    variable case_folder [file join $folder case]
    file mkdir $case_folder
    variable case_output [run case [list \
        {*}[reading [file join $case net.v] case_s03_907919_light_fast] \
        "read_sdc [list [file join $case net.sdc]]" \
        "puts \"jetra origin \[namespace origin jetra_calc\]\"" \
        "jetra_read_spef [list [file join $case net.spef]] > [list [file join $case_folder read.txt]]" \
        "jetra_calc > [list [file join $case_folder calc.txt]]" \
        "jetra_write_sdf [list [file join $case_folder case.sdf]] > [list [file join $case_folder write.txt]]" \
        "jetra_report_net net > [list [file join $case_folder net.txt]]" \
        "jetra_report_net zero_ > [list [file join $case_folder zero.txt]]" \
        "foreach command {$commands} { help \$command > [list [file join $case_folder help]]_\$command.txt }" \
        "read_sdf [list [file join $case_folder case.sdf]]" \
        "puts \"jetra read_sdf done\""]]

    test sta-case-global {every command is reached from the global namespace and comes from ::sta} {
        list [regexp {jetra origin ::sta::jetra_calc} $case_output] [complaints $case_output]
    } {1 {}}

    test sta-case-help {help prints each command's usage into a file} {
        lmap command $commands {
            string match "$command *" [string trim [text [file join $case_folder help_$command.txt]]]
        }
    } {1 1 1 1}

    test sta-case-redirect {jetra_read_spef, jetra_calc and jetra_report_net write into the file that > names} {
        list [string trim [text [file join $case_folder read.txt]]] \
            [regexp {^Net net\nDriver driver/Y \(sky130_fd_sc_hd__inv_1\), wire from the SPEF\n} [text [file join $case_folder net.txt]]] \
            [string trim [text [file join $case_folder zero.txt]]] \
            [file exists [file join $case_folder write.txt]]
    } [list "jetra_read_spef: 1 nets from [file join $case net.spef]" 1 {Net zero_ is left out, since it is constant.} 1]

    test sta-case-named {the tie net is named as left out and the input net as computed without wire} {
        split [string trim [text [file join $case_folder calc.txt]]] \n
    } {{jetra_calc: 2 nets of 8 nodes computed} {jetra_calc: zero_ left out, since it is constant} {jetra_calc: in computed without wire, since the SPEF lacks it}}

    test sta-case-read-sdf {sta reads the case's SDF without a warning or an error} {
        list [regexp {jetra read_sdf done} $case_output] [complaints $case_output]
    } {1 {}}

    ################################################################
    # The comparator

    puts "sta: the commands on the mapped comparator with its generated SPEF and SDC"
    variable design_folder [file join $folder comparator]
    file mkdir $design_folder
    variable design_output [run comparator [list \
        {*}[reading [file join $comparator comparator.mapped.v] comparator] \
        "read_sdc [list [file join $comparator comparator.sdc]]" \
        "puts \"jetra origin \[namespace origin jetra_report_net\]\"" \
        "jetra_read_spef [list [file join $comparator comparator.spef]] > [list [file join $design_folder read.txt]]" \
        "puts \"jetra time \[lindex \[time \{jetra_calc > [list [file join $design_folder calc.txt]]\}\] 0\]\"" \
        "jetra_write_sdf [list [file join $design_folder comparator.sdf]] > [list [file join $design_folder write.txt]]" \
        "jetra_report_net greater > [list [file join $design_folder greater.txt]]" \
        "jetra_report_net \{a\[1\]\} > [list [file join $design_folder a1.txt]]" \
        "foreach command {$commands} { help \$command > [list [file join $design_folder help]]_\$command.txt }" \
        "set channel \[open [list [file join $design_folder results.tcl]] w\]" \
        "puts \$channel \[list \$::jetra::sta::design \$::jetra::sta::results\]" \
        "close \$channel" \
        "read_sdf [list [file join $design_folder comparator.sdf]]" \
        "puts \"jetra read_sdf done\"" \
        "report_annotated_delay -report_unannotated > [list [file join $design_folder annotated.txt]]" \
        "create_clock -name virtual -period 10" \
        "set_input_delay 0 -clock virtual \[all_inputs\]" \
        "set_output_delay 0 -clock virtual \[all_outputs\]" \
        "report_checks -to greater -fields {input_pins} -digits 6 > [list [file join $design_folder path.txt]]"]]
    lassign [::char::slurp [file join $design_folder results.tcl]] design_design design_results
    puts "sta: [lindex [lsearch -inline [split $design_output \n] {jetra time *}] 2] us for jetra_calc on the comparator"

    test sta-comparator-commands {every command is reached from the global namespace, help and > work, and every net is computed} {
        list [regexp {jetra origin ::sta::jetra_report_net} $design_output] [complaints $design_output] \
            [lmap command $commands {string match "$command *" [string trim [text [file join $design_folder help_$command.txt]]]}] \
            [string trim [text [file join $design_folder calc.txt]]] \
            [string trim [text [file join $design_folder read.txt]]]
    } [list 1 {} {1 1 1 1} {jetra_calc: 44 nets of 168 nodes computed} "jetra_read_spef: 44 nets from [file join $comparator comparator.spef]"]

    test sta-comparator-read-sdf {sta reads the comparator's SDF without a warning or an error} {
        list [regexp {jetra read_sdf done} $design_output] [complaints $design_output]
    } {1 {}}

    test sta-comparator-annotated {report_annotated_delay shows every cell arc and every interconnect annotated} {
        set text [text [file join $design_folder annotated.txt]]
        set rows {}
        foreach line [split $text \n] {
            if {[regexp {^(cell arcs|internal net arcs|net arcs from primary inputs|net arcs to primary outputs)\s+(\d+)\s+(\d+)\s+(\d+)$} $line -> kind total annotated missing]} {
                lappend rows $kind $total $annotated $missing
            }
        }
        set rows
    } {{cell arcs} 59 59 0 {internal net arcs} 42 42 0 {net arcs from primary inputs} 17 17 0 {net arcs to primary outputs} 3 3 0}

    # Give the path that report_checks printed, as a list of {pin edge
    # time}, and its arrival time, which it prints first as data arrival
    # and then with a minus sign in the slack's sum
    proc path {text} {
        set points {}
        set arrival ""
        foreach line [split $text \n] {
            if {[regexp {^\s+([-0-9.]+)\s+([-0-9.]+)\s+([v^])\s+(\S+)\s+\((\S+)\)$} $line -> delay time mark pin kind]} {
                lappend points [list $pin [expr {$mark eq "^" ? "rise" : "fall"}] $time]
            } elseif {$arrival eq "" && [regexp {^\s+([-0-9.]+)\s+data arrival time$} $line -> value]} {
                set arrival $value
            }
        }
        if {$arrival eq "" || [llength $points] < 3} {
            error "report_checks printed no path: $text"
        }
        return [list $points $arrival]
    }

    test sta-comparator-arrival {the arrival that report_checks gives at greater after read_sdf is the sum of Jetra's stage delays along the path} {
        lassign [path [text [file join $design_folder path.txt]]] points arrival
        set rounded 0.0
        set stages 0.0
        set count 0

        # Input port's wire to the first cell
        lassign [lindex $points 0] port
        lassign [lindex $points 1] pin edge
        set first [dict get $design_results nets $port stages [list $port $edge] sinks $pin stage]
        set stages [expr {$first / 1e-9}]
        set rounded [format %.6f [expr {[dict get $design_results nets $port interconnect $pin $edge] / 1e-9}]]
        incr count

        # Each cell: its arc from the input pin and its wire to the next pin
        for {set k 1} {$k + 2 < [llength $points]} {incr k 2} {
            lassign [lindex $points $k] input_pin
            lassign [lindex $points [expr {$k + 1}]] output_pin edge
            lassign [lindex $points [expr {$k + 2}]] sink_pin
            set net [dict get $design_design pins $output_pin net]
            set stage [dict get $design_results nets $net stages [list [dict get $design_design pins $input_pin port] $edge]]
            set stages [expr {$stages + [dict get $stage sinks $sink_pin stage] / 1e-9}]
            set rounded [expr {$rounded + [format %.6f [expr {[dict get $stage pin delay] / 1e-9}]]
                + [format %.6f [expr {[dict get $design_results nets $net interconnect $sink_pin $edge] / 1e-9}]]}]
            incr count 2
        }
        puts [format "sta: arrival at greater %.6f ns, SDF values summed %.6f ns, stage delays summed %.7f ns, over %d values" \
            $arrival $rounded $stages $count]
        list [expr {abs($arrival - $rounded) <= 1e-6}] [expr {abs($arrival - $stages) <= $count * 0.5e-6 + 1e-6}]
    } {1 1}

    test sta-comparator-ports {the per-sink tables show an output port with its SDC load and an input port with its SDC transition} {
        set sdc [::char::slurp [file join $comparator comparator.sdc]]
        regexp {set_load (\S+) \[get_ports \{?greater\}?\]} $sdc -> load
        regexp {set_input_transition (\S+) \[get_ports \{a\[1\]\}\]} $sdc -> transition
        set greater [text [file join $design_folder greater.txt]]
        set input [text [file join $design_folder a1.txt]]
        list [regexp "\ngreater +[format %.4f $load] port " $greater] \
            [string match "*Driver a\\\[1\\\] (input port, ideal ramp of transition [format %.4f $transition] rise, [format %.4f $transition] fall)*" $input]
    } {1 1}

    ################################################################
    # Errors

    puts "sta: errors, each leaving no SDF behind"

    # Run a design whose jetra_calc fails, then jetra_write_sdf. Gives both
    # errors and whether the SDF exists.
    proc failing {name lines} {
        variable folder
        set sdf [file join $folder $name.sdf]
        file delete -force $sdf
        set output [run $name [list {*}$lines {*}[trying jetra_calc] {*}[trying "jetra_write_sdf [list $sdf]"]]]
        return [list {*}[errors $output] [file exists $sdf] \
            [llength [glob -nocomplain -directory $folder .$name.sdf*]]]
    }

    # Write a netlist for an error case
    proc netlist {name text} {
        variable folder
        set path [file join $folder $name.v]
        ::char::write $path $text
        return $path
    }

    test sta-error-no-slew {an input port without an input transition fails with its net, and no SDF is written} {
        failing no_slew [list {*}[reading [file join $comparator comparator.mapped.v] comparator] \
            {set_input_transition 0.05 [get_ports {a[*]}]} \
            {set_input_transition 0.05 [get_ports {b[0] b[2] b[3]}]}]
    } {{Error 9103: b[1]: the input port b[1] has no rise input transition} {Error 9104: no net has been computed; run jetra_calc first.} 0 0}

    test sta-error-no-driver {a net with a load and no driver fails with its name, and no SDF is written} {
        set path [netlist no_driver "module no_driver (a, y);\n  input a;\n  output y;\n  wire w;\n  sky130_fd_sc_hd__inv_1 u1 (.A(w), .Y(y));\n  sky130_fd_sc_hd__inv_1 u2 (.A(a), .Y());\nendmodule\n"]
        failing no_driver [list {*}[reading $path no_driver] {set_input_transition 0.05 [get_ports a]}]
    } {{Error 9103: w has loads but no driver: u1/A} {Error 9104: no net has been computed; run jetra_calc first.} 0 0}

    test sta-error-two-drivers {a net with two drivers fails with its name and both drivers, and no SDF is written} {
        set path [netlist two_drivers "module two_drivers (a, y);\n  input a;\n  output y;\n  sky130_fd_sc_hd__inv_1 u1 (.A(a), .Y(y));\n  sky130_fd_sc_hd__inv_1 u2 (.A(a), .Y(y));\nendmodule\n"]
        failing two_drivers [list {*}[reading $path two_drivers] {set_input_transition 0.05 [get_ports a]}]
    } {{Error 9103: y has 2 drivers, u1/Y, u2/Y} {Error 9104: no net has been computed; run jetra_calc first.} 0 0}

    test sta-error-spef-net {a SPEF net that the netlist lacks fails with its name, and no SDF is written} {
        set spef [file join $folder other.spef]
        ::char::write $spef [regsub -line {^\*1 net$} [::char::slurp [file join $case net.spef]] {*1 other}]
        failing spef_net [list {*}[reading [file join $case net.v] case_s03_907919_light_fast] \
            "read_sdc [list [file join $case net.sdc]]" "jetra_read_spef [list $spef]"]
    } {{Error 9103: other: the SPEF net is not a net of the netlist} {Error 9104: no net has been computed; run jetra_calc first.} 0 0}

    # A copy of the Liberty whose a21oi_1 A1 has no capacitance, with the
    # side table beside it written again for the copy's SHA-256
    proc uncapacitated {} {
        variable folder
        variable liberty
        set text [::char::slurp $liberty]
        set start [string first {pin ("A1")} $text]
        set end [string first "\}" $text $start]
        set pin [string range $text $start $end]
        set bare [regsub -all -line {^\s*(rise_|fall_)?capacitance : [^;]*;\n} $pin ""]
        set copy [string replace $text $start $end $bare]
        set path [file join $folder uncapacitated.lib]
        ::char::write $path $copy
        set side [::char::slurp [::jetra::design::side_path $liberty]]
        set side [regsub -line {^liberty_sha256 .*$} $side "liberty_sha256 [::sha2::sha256 -hex $copy]"]
        ::char::write [::jetra::design::side_path $path] $side
        return $path
    }

    test sta-error-no-capacitance {a sink pin without capacitance in the Liberty fails with its net and pin, and no SDF is written} {
        failing no_capacitance [list {*}[reading [file join $case net.v] case_s03_907919_light_fast [uncapacitated]] \
            "read_sdc [list [file join $case net.sdc]]" "jetra_read_spef [list [file join $case net.spef]]"]
    } {{Error 9103: net: the sink sink3/A1 has no rise capacitance in the Liberty for sky130_fd_sc_hd__a21oi_1 A1} {Error 9104: no net has been computed; run jetra_calc first.} 0 0}

    test sta-error-refused {a net driven by a refused cell fails with the net and cell, and no SDF is written} {
        set refused [file join $::root tests cases met1 s05_1002947_light_fast]
        set found [failing refused [list {*}[reading [file join $refused net.v] case_s05_1002947_light_fast] \
            "read_sdc [list [file join $refused net.sdc]]" "jetra_read_spef [list [file join $refused net.spef]]"]]
        list [string match {Error 9103: net, sky130_fd_sc_hd__inv_8 A to Y rise, input slew 15.35 ps: sky130_fd_sc_hd__inv_8 is refused as a driver*} [lindex $found 0]] \
            {*}[lrange $found 1 end]
    } {1 {Error 9104: no net has been computed; run jetra_calc first.} 0 0}

    test sta-error-driver-model {an unknown driver model fails with its name} {
        errors [run driver_model [list {*}[reading [file join $case net.v] case_s03_907919_light_fast] \
            {*}[trying "jetra_calc -driver_model lumped"]]]
    } {{Error 9102: -driver_model 'lumped' is neither pi nor two_segment.}}

    test sta-error-missing-spef {a SPEF that cannot be read fails with its path} {
        errors [run missing_spef [list {*}[reading [file join $case net.v] case_s03_907919_light_fast] \
            {*}[trying "jetra_read_spef [list [file join $folder none.spef]]"]]]
    } [list "Error 9101: [file join $folder none.spef]: cannot be read"]

    test sta-error-interrupted {a write that fails leaves the earlier SDF of the same name as it was} {
        set sdf [file join $folder interrupted.sdf]
        file delete -force $sdf
        set output [run interrupted [list {*}[reading [file join $case net.v] case_s03_907919_light_fast] \
            "read_sdc [list [file join $case net.sdc]]" "jetra_read_spef [list [file join $case net.spef]]" \
            "jetra_calc" "jetra_write_sdf [list $sdf]" \
            "set before \[read \[open [list $sdf]\]\]" \
            "jetra_read_spef [list [file join $case net.spef]]" "jetra_calc -nets in" \
            {*}[trying "jetra_write_sdf [list $sdf]"] \
            "puts \"jetra same \[expr \{\[read \[open [list $sdf]\]\] eq \$before\}\]\""]]
        list [errors $output] [regexp {jetra same 1} $output] \
            [llength [glob -nocomplain -directory $folder .interrupted.sdf*]]
    } {{{Error 9105: the nets net have not been computed}} 1 0}

    ################################################################
    # SDC

    puts "sta: the input transitions and loads that OpenSTA holds"

    test sta-constraints {transitions by edge and loads by pin and wire are read, min values and unset ports are not, and a driving cell fails} {
        set output [run constraints [list {*}[reading [file join $comparator comparator.mapped.v] comparator] \
            {set_input_transition 0.05 [get_ports {a[0]}]} \
            {set_input_transition -rise 0.07 [get_ports {b[1]}]} \
            {set_input_transition -fall 0.02 [get_ports {b[1]}]} \
            {set_input_transition -min 0.01 [get_ports {b[1]}]} \
            {set_load -pin_load 0.004 [get_ports greater]} \
            {set_load -wire_load 0.001 [get_ports greater]} \
            {set_load -min 0.009 [get_ports less]} \
            {lassign [::jetra::sta::constraints] transitions loads} \
            {puts "jetra transitions [lsort -stride 2 [dict map {port edges} $transitions {dict map {edge value} $edges {format %.6g $value}}]]"} \
            {puts "jetra loads [dict map {port value} $loads {format %.6g $value}]"} \
            {set_driving_cell -lib_cell sky130_fd_sc_hd__inv_1 [get_ports {a[1]}]} \
            {*}[trying ::jetra::sta::constraints]]]
        list [lsearch -inline [split $output \n] {jetra transitions *}] [lsearch -inline [split $output \n] {jetra loads *}] \
            [errors $output]
    } {{jetra transitions {a[0]} {rise 5e-11 fall 5e-11} {b[1]} {rise 7e-11 fall 2e-11}} {jetra loads greater 5e-15} {{set_driving_cell is not read; give the input port a set_input_transition}}}
}
