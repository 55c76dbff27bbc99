# Case generator: the committed and fit cases, the comparator's parasitics, their readers and the draws

source [file join $::root study generate.tcl]

namespace eval ::test::generate {
    namespace import ::tcltest::test
    variable cases [file join $::root tests cases]
    variable fit [file join $::root [::study::setting fit_cases]]
    variable folder [file join $::root build test generate]
    file delete -force $folder
    file mkdir $folder
    variable library [::study::library [file join $::root [::study::setting library]]]
    variable specs [::study::seeds [file join $::root [::study::setting seeds]]]
    variable fit_specs [::study::seeds [file join $::root [::study::setting fit_seeds]]]

    # Give a file's text
    proc slurp {path} {
        set channel [open $path]
        set text [read $channel]
        close $channel
        return $text
    }

    # Give the description of a case in the folder top
    proc description {top workload name} {
        return [regsub -all -line {^#.*$} [slurp [file join $top $workload $name case.tcl]] ""]
    }

    # Give the resistance of a case's path from the driver pin to a sink,
    # summed over the resistors of its net.sp
    proc path_resistance {top workload name sink} {
        set up [dict create]
        foreach line [split [slurp [file join $top $workload $name net.sp]] \n] {
            if {[regexp {^r\d+ (\S+) (\S+) (\S+)$} $line -> from to ohms]} {
                dict set up $to [list $from $ohms]
            }
        }
        set receiver [lsearch -inline -index 1 [dict get [description $top $workload $name] receivers] $sink]
        set node ${sink}_[dict get $receiver pin]
        set total 0.0
        while {[dict exists $up $node]} {
            lassign [dict get $up $node] node ohms
            set total [expr {$total + $ohms}]
        }
        if {![string match driver_* $node]} {
            error "$workload/$name: the path from $sink ends at $node"
        }
        return $total
    }

    # Give the faults of a shielded case: its path to the drawn sink must
    # reach the target within the files' rounding, or, where max_capacitance
    # limited it, stay below the target with the total load at
    # max_capacitance. Its falling Rd must be the library's at its slew, and
    # its target its multiple of that Rd, or the shielded setting's where it
    # gives no multiple. The files give six digits, so written values agree
    # within 1e-5.
    proc shield_faults {top workload name} {
        variable library
        set case [description $top $workload $name]
        set driver [dict get $case driver]
        set path [path_resistance $top $workload $name [dict get $case shielded_sink]]
        set target [dict get $case target_path_resistance]
        set total [dict get $case total_load]
        set maximum [dict get $case max_capacitance]
        set faults {}
        set ohms [::jetra::liberty::resistance [dict get $library liberty tables] \
            [dict get $driver cell] [dict get $driver output] [dict get $driver pin] fall [dict get $case input_slew]]
        if {abs([dict get $case falling_resistance] - $ohms) > 1e-5 * $ohms} {
            lappend faults "falling Rd [dict get $case falling_resistance] ohm against $ohms ohm"
        }
        set multiple [::study::setting shielded]
        if {[dict exists $case target_multiple]} {
            set multiple [dict get $case target_multiple]
        }
        if {abs($target - $multiple * [dict get $case falling_resistance]) > 1e-5 * $target} {
            lappend faults "target $target ohm is not $multiple of the falling Rd"
        }
        if {$total > $maximum} {
            lappend faults "total load $total F above max_capacitance $maximum F"
        }
        if {[dict get $case limited_by_max_capacitance]} {
            if {$path >= $target || $total < $maximum * (1 - 1e-5)} {
                lappend faults "limited, with a path of $path ohm for $target ohm and $total F of $maximum F"
            }
        } elseif {$path < $target * (1 - 1e-5)} {
            lappend faults "a path of $path ohm for $target ohm"
        }
        return [lmap fault $faults {string cat "[title $top $workload $name]: " $fault}]
    }

    # Tell whether a case is a shielded one that holds its band
    proc shielded {top workload name} {
        set case [description $top $workload $name]
        if {![dict exists $case band] || [dict get $case band] ne "shielded"} {
            return 0
        }
        return [expr {[llength [shield_faults $top $workload $name]] == 0}]
    }

    # Give the bands that a case shows: its workload, driving cell, load
    # band and input, the last two read from its load share, its input
    # slew's place in the arc's table and its shielded path
    proc bands {top workload name} {
        variable library
        set case [description $top $workload $name]
        set cell [dict get $case driver cell]
        set share [expr {[dict get $case total_load] / [dict get $case max_capacitance]}]
        set slew [dict get $case input_slew]
        lassign [dict get $library cells $cell arcs [dict get $case driver pin] slews] low high
        set third [expr {log($slew / $low) / log($high / $low)}]
        set input [expr {$third <= 1.0 / 3 ? "fast" : $third >= 2.0 / 3 ? "slow" : "middle"}]
        set bands {}
        if {$share < [::study::setting light]} {
            lappend bands "$workload $cell light $input"
        } elseif {$share > [::study::setting heavy]} {
            lappend bands "$workload $cell heavy $input"
        }
        if {[shielded $top $workload $name]} {
            lappend bands "$workload $cell shielded $input"
        }
        return $bands
    }

    # Give the faults where the bands seen miss one that every driving cell
    # needs
    proc band_misses {seen} {
        variable library
        set misses {}
        dict for {cell data} [dict get $library cells] {
            foreach band {"thesis018 light" "thesis018 heavy" "met1 light" "met1 heavy" "met1 shielded"} {
                foreach input {fast slow} {
                    if {"[lindex $band 0] $cell [lindex $band 1] $input" ni $seen} {
                        lappend misses "no [lindex $band 0] [lindex $band 1] $input case of $cell"
                    }
                }
            }
        }
        return $misses
    }

    # Give the cases of a seed list as pairs of their folder and spec
    proc places {top specs} {
        return [lmap spec $specs {list $top $spec}]
    }

    # Give a case's place under tests/cases
    proc title {top workload name} {
        variable cases
        return [string range [file join $top $workload $name] [string length $cases/] end]
    }

    # Give a value rounded for comparison with a hand value
    proc round {value} {
        return [format %.6g $value]
    }

    # Write a seed list into the test folder and give its path
    proc seed_file {text} {
        variable folder
        set path [file join $folder seeds.txt]
        set channel [open $path w]
        puts -nonewline $channel $text
        close $channel
        return $path
    }

    puts "generate: regenerating every committed case"

    test generate-committed {every committed case is what the committed seeds give, byte for byte, and no other case is committed} {
        set out [file join $folder again]
        ::study::generate [file join $::root [::study::setting seeds]] $out [::study::setting kit]
        set misses {}
        foreach spec $specs {
            set place [file join [dict get $spec workload] [dict get $spec name]]
            foreach name {net.v net.spef net.sdc net.sp case.tcl} {
                set committed [file join $cases $place $name]
                if {![file exists $committed]} {
                    lappend misses "$place/$name is not committed"
                } elseif {[slurp $committed] ne [slurp [file join $out $place $name]]} {
                    lappend misses "$place/$name differs"
                }
            }
        }
        foreach workload {thesis018 met1} {
            foreach place [glob -nocomplain -directory [file join $cases $workload] -tails *] {
                if {![file isdirectory [file join $out $workload $place]]} {
                    lappend misses "$workload/$place has no seed"
                }
            }
        }
        set misses
    } {}

    test generate-ci-sample {every case of the CI sample is committed, and the sample covers what it must} {
        set listed [lmap line [split [slurp [file join $::root study ci_cases.txt]] \n] {
            set line [string trim [regsub {#.*$} $line ""]]
            if {$line eq ""} continue
            set line
        }]
        set misses {}
        set seen [dict create]
        set bands {}
        foreach place $listed {
            lassign [split $place /] workload name
            if {![file exists [file join $cases $place case.tcl]]} {
                lappend misses "$place is not committed"
                continue
            }
            set case [description $cases $workload $name]
            dict set seen workload $workload 1
            dict set seen sinks "$workload [dict get $case sinks]" 1
            dict set seen arc "[dict get $case driver cell] [dict get $case driver pin]" 1
            lappend bands {*}[bands $cases $workload $name]
        }
        foreach workload {thesis018 met1} {
            foreach sinks [dict get $::study::workloads $workload counts] {
                if {![dict exists $seen sinks "$workload $sinks"]} {
                    lappend misses "no $workload case of $sinks sinks"
                }
            }
        }
        dict for {cell data} [dict get $library cells] {
            foreach pin [dict keys [dict get $data arcs]] {
                if {![dict exists $seen arc "$cell $pin"]} {
                    lappend misses "no case driven from $cell $pin"
                }
            }
        }
        lappend misses {*}[band_misses $bands]
        list [llength $listed] $misses
    } {74 {}}

    test generate-every-seed {every seed of the committed list gives a case} {
        set missing {}
        foreach spec $specs {
            if {![file exists [file join $cases [dict get $spec workload] [dict get $spec name] case.tcl]]} {
                lappend missing [dict get $spec name]
            }
        }
        list [llength $specs] $missing
    } {171 {}}

    test generate-shielded {every shielded case reaches 0.3 of its falling Rd on its drawn path, or max_capacitance} {
        set faults {}
        set count 0
        foreach spec $specs {
            if {[dict exists $spec load] && [dict get $spec load] eq "shielded"} {
                incr count
                lappend faults {*}[shield_faults $cases [dict get $spec workload] [dict get $spec name]]
            }
        }
        list $count $faults
    } {12 {}}

    puts "generate: regenerating every fit case"

    test generate-fit {every fit case is what the fit seeds give, byte for byte, and no other fit case is present} {
        set out [file join $folder fit]
        ::study::generate [file join $::root [::study::setting fit_seeds]] $out [::study::setting kit]
        set misses {}
        foreach spec $fit_specs {
            set place [file join [dict get $spec workload] [dict get $spec name]]
            foreach name {net.v net.spef net.sdc net.sp case.tcl} {
                set present [file join $fit $place $name]
                if {![file exists $present]} {
                    lappend misses "fit/$place/$name is not present"
                } elseif {[slurp $present] ne [slurp [file join $out $place $name]]} {
                    lappend misses "fit/$place/$name differs"
                }
            }
        }
        foreach workload [glob -nocomplain -directory $fit -tails *] {
            if {![dict exists $::study::workloads $workload]} {
                lappend misses "fit/$workload is not a workload"
                continue
            }
            foreach place [glob -nocomplain -directory [file join $fit $workload] -tails *] {
                if {![file isdirectory [file join $out $workload $place]]} {
                    lappend misses "fit/$workload/$place has no seed"
                }
            }
        }
        list [llength $fit_specs] $misses
    } {92 {}}

    test generate-fit-disjoint {no fit seed is a committed seed, and no fit case is named as a committed or CI case} {
        set seeds [lmap spec $specs {dict get $spec seed}]
        set names [lmap spec $specs {string cat [dict get $spec workload]/[dict get $spec name]}]
        foreach line [split [slurp [file join $::root study ci_cases.txt]] \n] {
            set line [string trim [regsub {#.*$} $line ""]]
            if {$line ne ""} {
                lappend names $line
            }
        }
        set misses {}
        foreach spec $fit_specs {
            set place [dict get $spec workload]/[dict get $spec name]
            if {[dict get $spec seed] in $seeds} {
                lappend misses "$place uses the committed seed [dict get $spec seed]"
            }
            if {$place in $names} {
                lappend misses "$place is a committed or CI case"
            }
        }
        set misses
    } {}

    # The path sweep's multiples of the falling Rd, which must run from 1
    # to 15 in at least this many steps for each of its drivers and inputs.
    # A path that max_capacitance limited counts at its multiple, as a
    # shielded case does at 0.3.
    variable sweep {sky130_fd_sc_hd__inv_4 sky130_fd_sc_hd__inv_8}
    variable sweep_points 5

    test generate-fit-coverage {the fit set has every driver and arc, with light, heavy and shielded met1 and light and heavy thesis018 at fast and slow inputs, and a path sweep of 1 to 15 times Rd} {
        variable sweep
        variable sweep_points
        set bands {}
        set arcs {}
        set multiples [dict create]
        foreach spec $fit_specs {
            set workload [dict get $spec workload]
            set name [dict get $spec name]
            set case [description $fit $workload $name]
            set cell [dict get $case driver cell]
            lappend arcs "$cell [dict get $case driver pin]"
            set seen [bands $fit $workload $name]
            lappend bands {*}$seen
            if {[dict exists $case target_multiple]} {
                foreach band $seen {
                    if {[lindex $band 2] eq "shielded"} {
                        dict lappend multiples "$cell [lindex $band 3]" [dict get $case target_multiple]
                    }
                }
            }
        }
        set misses [band_misses $bands]
        dict for {cell data} [dict get $library cells] {
            foreach pin [dict keys [dict get $data arcs]] {
                if {"$cell $pin" ni $arcs} {
                    lappend misses "no fit case driven from $cell $pin"
                }
            }
        }
        foreach cell $sweep {
            foreach input {fast slow} {
                set points {}
                if {[dict exists $multiples "$cell $input"]} {
                    set points [lsort -real -unique [dict get $multiples "$cell $input"]]
                }
                if {[llength $points] < $sweep_points || [lindex $points 0] > 1 || [lindex $points end] < 15} {
                    lappend misses "the $input path sweep of $cell has the multiples {$points}"
                }
            }
        }
        set misses
    } {}

    test generate-fit-shielded {every fit shielded case reaches its multiple of its falling Rd on its drawn path, or max_capacitance, and carries its seed's multiple} {
        set faults {}
        set count 0
        set limited 0
        foreach spec $fit_specs {
            if {[dict exists $spec load] && [dict get $spec load] eq "shielded"} {
                set workload [dict get $spec workload]
                set name [dict get $spec name]
                incr count
                set case [description $fit $workload $name]
                incr limited [dict get $case limited_by_max_capacitance]
                lappend faults {*}[shield_faults $fit $workload $name]
                set written [expr {[dict exists $case target_multiple] ? [dict get $case target_multiple] : ""}]
                set given [expr {[dict exists $spec multiple] ? [dict get $spec multiple] : ""}]
                if {$written ne $given} {
                    lappend faults "[title $fit $workload $name]: the multiple '$written' for the seed's '$given'"
                }
            }
        }
        list $count $limited $faults
    } {44 7 {}}

    puts "generate: wire capacitance through Jetra's reader and OpenSTA"

    test generate-spef-reader {every committed and fit case's wire capacitance through Jetra's SPEF reader equals its case.tcl within 0.1%} {
        set misses {}
        set count 0
        foreach pair [concat [places $cases $specs] [places $fit $fit_specs]] {
            lassign $pair top spec
            set workload [dict get $spec workload]
            set name [dict get $spec name]
            set net [dict get [::jetra::spef::read [file join $top $workload $name net.spef]] nets net]
            set ours [tcl::mathop::+ 0.0 {*}[dict values [dict get $net capacitance]]]
            set theirs [dict get [description $top $workload $name] wire_capacitance]
            if {abs($ours - $theirs) > 1e-3 * $theirs} {
                lappend misses "[title $top $workload $name]: $ours F against $theirs F"
            }
            incr count
        }
        list $count $misses
    } {263 {}}

    test generate-openroad-sta {OpenSTA reads every committed and fit case without an error or warning, and its wire capacitance equals case.tcl within 0.1%} {
        set misses {}
        set count 0
        set started [clock milliseconds]
        set script [file join $folder read_case.tcl]
        foreach pair [concat [places $cases $specs] [places $fit $fit_specs]] {
            lassign $pair top spec
            set workload [dict get $spec workload]
            set name [dict get $spec name]
            set place [file join $top $workload $name]
            set title [title $top $workload $name]
            incr count
            set channel [open $script w]
            puts $channel [join [list \
                "read_liberty [file join $::root [::study::setting library]]" \
                "read_verilog [file join $place net.v]" \
                "link_design case_$name" \
                "read_spef [file join $place net.spef]" \
                "read_sdc [file join $place net.sdc]" \
                "report_net -digits 10 net"] \n]
            close $channel
            set output [exec sta -no_init -exit $script 2>@1]
            if {[regexp -nocase -line {^.*(warning|error).*$} $output line]} {
                lappend misses "$title: $line"
                continue
            }
            if {![regexp -line {^\s*Wire capacitance: ([0-9.]+)(?:-([0-9.]+))?$} $output -> value high]} {
                lappend misses "$title: no wire capacitance"
                continue
            }
            if {$high eq ""} {
                set high $value
            }
            set theirs [dict get [description $top $workload $name] wire_capacitance]
            foreach end [list $value $high] {
                if {abs($end * 1e-12 - $theirs) > 1e-3 * $theirs} {
                    lappend misses "$title: OpenSTA $end pF against $theirs F"
                }
            }
        }
        puts "    $count cases read by OpenSTA in [format %.1f [expr {([clock milliseconds] - $started) / 1000.0}]] s"
        list $count $misses
    } {263 {}}

    puts "generate: the mapped comparator"

    variable design [file join $::root designs comparator comparator.mapped.v]
    variable design_folder [file join $folder design]
    file mkdir $design_folder

    # Give the arguments of the Makefile's command that writes the
    # comparator's files, from the cases target
    proc design_arguments {} {
        set inside 0
        foreach line [split [slurp [file join $::root Makefile]] \n] {
            if {[regexp {^cases:} $line]} {
                set inside 1
            } elseif {$inside && ![string match \t* $line]} {
                break
            } elseif {$inside && [regexp {^\ttclsh study/generate.tcl (.*-design .*)$} $line -> arguments]} {
                return $arguments
            }
        }
        error "the Makefile's cases target has no tclsh study/generate.tcl -design line"
    }

    # Give every bit of the netlist's wire declarations, each a net of
    # Yosys's output
    proc declared_nets {path} {
        set nets {}
        foreach {- msb lsb name} [regexp -all -inline {\mwire\s+(?:\[(\d+):(\d+)\]\s+)?(\S+)\s*;} [slurp $path]] {
            if {$msb eq ""} {
                lappend nets $name
                continue
            }
            for {set k $lsb} {$k <= $msb} {incr k} {
                lappend nets $name\[$k\]
            }
        }
        return [lsort $nets]
    }

    # Write the committed netlist with one text replaced and give its path.
    # A text that is not found fails, so that no fault goes unplanted.
    proc faulty_netlist {name from to} {
        variable design
        variable design_folder
        set text [slurp $design]
        if {[string first $from $text] < 0} {
            error "the netlist holds no '$from'"
        }
        set path [file join $design_folder $name.v]
        set channel [open $path w]
        puts -nonewline $channel [string map [list $from $to] $text]
        close $channel
        return $path
    }

    # Give the line of the committed netlist that holds a text
    proc netlist_line {text} {
        variable design
        set number 0
        foreach line [split [slurp $design] \n] {
            incr number
            if {[string first $text $line] >= 0} {
                return $number
            }
        }
        error "the netlist holds no '$text'"
    }

    test generate-design-committed {the comparator's committed SPEF and SDC are what the Makefile's command writes, byte for byte, and their headers name it} {
        set arguments [design_arguments]
        set options [dict create {*}$arguments]
        set out [file join $design_folder again]
        file delete -force $out
        dict set options -design [file join $::root [dict get $options -design]]
        dict set options -out $out
        set output [exec tclsh [file join $::root study generate.tcl] {*}$options]
        puts "    [lindex [split [string trim $output] \n] end]"
        set misses {}
        foreach extension {spef sdc} {
            set committed [file join $::root designs comparator comparator.$extension]
            if {![file exists $committed]} {
                lappend misses "comparator.$extension is not committed"
                continue
            }
            if {[slurp $committed] ne [slurp [file join $out comparator.$extension]]} {
                lappend misses "comparator.$extension differs"
            }
            set header [lindex [split [slurp $committed] \n] 0]
            if {![string match "*, written by tclsh study/generate.tcl $arguments. Do not edit." $header]} {
                lappend misses "comparator.$extension's header '$header' does not name the command"
            }
        }
        set misses
    } {}

    test generate-design-reader {Jetra's reader reads the comparator's SPEF, with one *D_NET for each net of the netlist and its driver} {
        set spef [::jetra::spef::read [file join $::root designs comparator comparator.spef]]
        set nets [declared_nets $design]
        set written [lsort [dict keys [dict get $spef nets]]]
        set misses {}
        foreach net $nets {
            if {$net ni $written} {
                lappend misses "$net has no *D_NET"
            }
        }
        foreach net $written {
            if {$net ni $nets} {
                lappend misses "*D_NET $net is not a net of the netlist"
            }
        }

        # Check each driver against the netlist as the generator reads it
        set connected [::study::connections [::study::netlist $design comparator [dict get $library cells]] \
            [dict get $library cells]]
        set nodes 0
        dict for {net data} [dict get $spef nets] {
            incr nodes [dict size [dict get $data capacitance]]
            if {[dict exists $connected $net]} {
                set driver [::study::pin_name [dict get $connected $net driver]]
                if {[dict get $data driver] ne $driver} {
                    lappend misses "$net is driven by [dict get $data driver] in the SPEF and by $driver in the netlist"
                }
            }
        }
        list [llength $nets] $nodes $misses
    } {44 168 {}}

    # Run OpenSTA once on the comparator with its SDC and SPEF, and keep its
    # output for the tests that read it. The nets come from Jetra's reader.
    proc design_sta {} {
        variable design
        variable design_folder
        variable design_output
        if {[info exists design_output]} {
            return $design_output
        }
        set spef [file join $::root designs comparator comparator.spef]
        set lines [list \
            "read_liberty [file join $::root [::study::setting library]]" \
            "read_verilog $design" \
            "link_design comparator" \
            "read_sdc [file join $::root designs comparator comparator.sdc]" \
            "read_spef $spef" \
            "report_parasitic_annotation -report_unannotated"]
        foreach net [dict keys [dict get [::jetra::spef::read $spef] nets]] {
            lappend lines "report_net -digits 10 {$net}"
        }
        lappend lines {puts "jetra end"}
        set script [file join $design_folder read_design.tcl]
        set channel [open $script w]
        puts $channel [join $lines \n]
        close $channel
        set design_output [exec sta -no_init -exit $script 2>@1]
        return $design_output
    }

    test generate-design-openroad-sta {OpenSTA reads the comparator's SDC and SPEF without an error or warning and finds no unannotated net} {
        set output [design_sta]
        set misses {}
        if {![regexp -line {^jetra end$} $output]} {
            lappend misses "the output ends before its marker"
        }
        foreach line [regexp -all -inline -nocase -line {^.*(?:warning|error).*$} $output] {
            lappend misses $line
        }
        foreach kind {unannotated "partially unannotated"} {
            if {![regexp -line "^Found (\\d+) $kind drivers\\.$" $output -> count]} {
                lappend misses "no count of $kind drivers"
            } elseif {$count != 0} {
                lappend misses "$count $kind drivers"
            }
        }
        set misses
    } {}

    # Read report_net at 10 digits. At 6 it prints whole fF thousandths,
    # whose rounding can reach 0.1% of the lightest net's 0.49 fF of wire.
    test generate-design-wire-capacitance {each net's wire capacitance through Jetra's reader equals OpenSTA's report_net within 0.1%} {
        set output [design_sta]
        set blocks [dict create]
        set name ""
        foreach line [split $output \n] {
            if {[regexp {^Net (\S+)$} $line -> name]} {
                dict set blocks $name ""
            } elseif {$name ne ""} {
                dict append blocks $name $line\n
            }
        }
        set misses {}
        set count 0
        dict for {net data} [dict get [::jetra::spef::read [file join $::root designs comparator comparator.spef]] nets] {
            incr count
            set ours [tcl::mathop::+ 0.0 {*}[dict values [dict get $data capacitance]]]
            if {![dict exists $blocks $net]
                    || ![regexp -line {^\s*Wire capacitance: ([0-9.]+)(?:-([0-9.]+))?$} [dict get $blocks $net] -> value high]} {
                lappend misses "$net: no wire capacitance from OpenSTA"
                continue
            }
            if {$high eq ""} {
                set high $value
            }
            foreach end [list $value $high] {
                if {abs($end * 1e-12 - $ours) > 1e-3 * $ours} {
                    lappend misses "$net: OpenSTA $end pF against $ours F"
                }
            }
        }
        list $count $misses
    } {44 {}}

    variable design_title [string range $design [string length $::root/] end]
    variable unread_line [netlist_line "sky130_fd_sc_hd__inv_1 _61_ ("]
    variable garbled_line [netlist_line "sky130_fd_sc_hd__inv_1 _35_ ("]
    variable unknown_line [netlist_line "sky130_fd_sc_hd__inv_1 _47_ ("]

    test generate-design-unread {a netlist statement that is not read fails with its line and text} -body {
        set path [faulty_netlist unread "  sky130_fd_sc_hd__inv_1 _61_ (" "  assign less = _27_;\n  sky130_fd_sc_hd__inv_1 _61_ ("]
        ::study::design $path comparator 1 [file join $design_folder unread] sky130A
    } -returnCodes error -match glob -result "*unread.v:$unread_line: cannot read 'assign less = _27_'"

    test generate-design-garbled {a garbled connection fails with its instance, line and text} -body {
        set path [faulty_netlist garbled ".A(b\[2\]),\n    .Y(_02_)" ".A b\[2\]),\n    .Y(_02_)"]
        ::study::design $path comparator 1 [file join $design_folder garbled] sky130A
    } -returnCodes error -match glob -result "*garbled.v:$garbled_line: cannot read the connections of _35_, '.A b\\\[2\\\]), .Y(_02_)'"

    test generate-design-unknown-cell {an instance of a cell that the library lacks fails with the cell, instance and line} -body {
        set path [faulty_netlist unknown "sky130_fd_sc_hd__inv_1 _47_ (" "sky130_fd_sc_hd__buf_1 _47_ ("]
        ::study::design $path comparator 1 [file join $design_folder unknown] sky130A
    } -returnCodes error -match glob -result "*unknown.v:$unknown_line: the cell sky130_fd_sc_hd__buf_1 of _47_ is not in the library"

    test generate-design-two-drivers {a net with two drivers fails with the net and both drivers} -body {
        set path [faulty_netlist two_drivers ".A(b\[2\]),\n    .Y(_02_)" ".A(b\[2\]),\n    .Y(_00_)"]
        ::study::design $path comparator 1 [file join $design_folder two_drivers] sky130A
    } -returnCodes error -result {the net _00_ has 2 drivers, _33_:Y and _35_:Y}

    # 23 inv_1 inputs on the shortest wire load 53 fF, above half of the
    # AOI21's 85.1 fF that an input port takes as its limit
    test generate-design-overloaded {a net whose sinks on the shortest wire exceed half its driver's limit fails with its name} -body {
        set lines {"module fanout(x, y);" "  input x;" "  wire x;" "  output y;" "  wire y;"}
        for {set k 1} {$k <= 23} {incr k} {
            lappend lines "  sky130_fd_sc_hd__inv_1 load$k (" "    .A(x)," [expr {$k == 1 ? "    .Y(y)" : "    .Y()"}] "  );"
        }
        lappend lines "endmodule" ""
        set path [file join $design_folder fanout.v]
        set channel [open $path w]
        puts -nonewline $channel [join $lines \n]
        close $channel
        ::study::design $path fanout 1 [file join $design_folder fanout] sky130A
    } -returnCodes error -match glob -result {the net x: its 23 sinks on the shortest wire load 53.* fF, above 42.56 fF, 0.5 of the 85.13 fF limit of x}

    puts "generate: draws"

    # The seed 1 draws the AOI21 first for 23 met1 sinks, whose 102 fF on
    # the shortest wire exceed its 85.1 fF max_capacitance
    test generate-aoi21-drawn-again {a 23-sink net whose first driver is the AOI21 draws another driver} {
        set case [::study::case {workload met1 sinks 23 seed 1 name aoi21_first} $library [::study::wire met1 sky130A]]
        list [lindex [dict get $case refused] 0] [expr {[dict get $case driver] ne "sky130_fd_sc_hd__a21oi_1"}] \
            [expr {[dict get $case least] > [dict get $library cells sky130_fd_sc_hd__a21oi_1 max_capacitance]}]
    } {sky130_fd_sc_hd__a21oi_1 1 1}

    test generate-refused {a stratum that no draw of receivers fits fails with the case's name} -body {
        ::study::case {workload met1 sinks 23 seed 5 name too_light cell sky130_fd_sc_hd__a21oi_1 pin B1 load light input slow} \
            $library [::study::wire met1 sky130A]
    } -returnCodes error -match glob -result {met1/too_light: no draw of 10 fits, * fF on the shortest wire, refused receivers, *}

    test generate-lightest {a net drawn at the bottom of its load band has the least load and every segment at the shortest length} {
        set case [::study::case {workload met1 sinks 5 seed 11 name lightest} $library [::study::wire met1 sky130A] 0.0]
        set lengths [lsort -unique [lmap length [dict get $case lengths] {round $length}]]
        list [expr {[dict get $case total] == [dict get $case least]}] $lengths
    } {1 1}

    # Sink 4 hangs from inner node 4, which hangs from 2, then 1, then the
    # driver: its own segment 7 and the segments 6, 2 and 0 above them
    test generate-path-segments {a sink's path holds its own segment and those above its inner nodes} {
        ::study::path_segments {{0 1} {1 2} {0 3} {2 4}} 4
    } {0 2 6 7}

    # Give a two-sink shield draw against a max_capacitance at a share of
    # the load that holds the path at a multiple of 1 kohm: the limit flag,
    # the path's resistance, and whether the total equals max_capacitance
    # and the wire with the pins, within rounding
    proc shield_at {share_of_limit {share ""} {multiple 0.3}} {
        set wire [::study::wire met1 sky130A]
        lassign [::study::segment $wire 1.0] resistance_per_micron per_micron
        set least 10e-15
        set needed [expr {$multiple * 1000.0 / $resistance_per_micron - 2 * [::study::setting shortest]}]
        set maximum [expr {$share_of_limit * ($least + $needed * $per_micron)}]
        expr {srand(7)}
        lassign [::study::shield {{0 1} {0 2}} {0.4 0.9 0.3 0.7} $least $maximum 1000.0 $multiple $wire $share] lengths total shielded
        set k [string range [dict get $shielded sink] 4 end]
        set path 0.0
        foreach index [::study::path_segments {{0 1} {0 2}} $k] {
            set path [expr {$path + [lindex $lengths $index] * $resistance_per_micron}]
        }
        set wired [expr {$least + ([tcl::mathop::+ {*}$lengths] - 4 * [::study::setting shortest]) * $per_micron}]
        return [list [dict get $shielded limited] $path [expr {abs($total - $maximum) <= 1e-12 * $maximum}] \
            [expr {abs($wired - $total) <= 1e-9 * $total}]]
    }

    test generate-shield-at-limit {a max_capacitance that just holds the path gives the target} {
        lassign [shield_at 1.0] limited path full wired
        list $limited [round $path] $full $wired
    } {0 300 1 1}

    test generate-shield-past-limit {a max_capacitance just below the path's load limits the path to it} {
        lassign [shield_at [expr {1 - 1e-6}]] limited path full wired
        list $limited [expr {$path < 300.0 && $path > 299.99}] $full $wired
    } {1 1 1 1}

    test generate-shield-rest {the load above the path goes to the other segments, up to max_capacitance} {
        lassign [shield_at 3.0 1.0] limited path full wired
        list $limited [round $path] $full $wired
    } {0 300 1 1}

    test generate-shield-multiple {a multiple of 15 that max_capacitance just holds gives 15 times Rd} {
        lassign [shield_at 1.0 "" 15] limited path full wired
        list $limited [round $path] $full $wired
    } {0 15000 1 1}

    test generate-shield-multiple-past-limit {a multiple of 15 just past max_capacitance is limited below 15 times Rd} {
        lassign [shield_at [expr {1 - 1e-6}] "" 15] limited path full wired
        list $limited [expr {$path < 15000.0 && $path > 14999.0}] $full $wired
    } {1 1 1 1}

    test generate-multiple-seed {a shielded seed line with a multiple names the case by it and keeps the multiple, and one without has neither} {
        set listed [::study::seeds [seed_file [join {
            "met1 8 11 sky130_fd_sc_hd__inv_4 A shielded slow 2.5"
            "met1 8 12 sky130_fd_sc_hd__inv_4 A shielded fast 15"
            "met1 8 13 sky130_fd_sc_hd__inv_4 A shielded fast 0.001"
            "met1 8 14 sky130_fd_sc_hd__inv_4 A shielded fast"} \n]]]
        lmap spec $listed {list [dict get $spec name] [expr {[dict exists $spec multiple] ? [dict get $spec multiple] : "-"}]}
    } {{s08_11_shielded_slow_x2p5 2.5} {s08_12_shielded_fast_x15 15} {s08_13_shielded_fast_x0p001 0.001} {s08_14_shielded_fast -}}

    # Draw the same shielded case at 0.3 and at 2 times Rd
    test generate-multiple-case {a multiple of Rd replaces the shielded setting in the case's target and its case.tcl} {
        set wire [::study::wire met1 sky130A]
        set spec {workload met1 sinks 4 seed 11 name plain cell sky130_fd_sc_hd__inv_4 pin A load shielded input fast}
        set plain [::study::case $spec $library $wire]
        set doubled [::study::case [dict merge $spec {name doubled multiple 2}] $library $wire]
        set text [regsub -all -line {^#.*$} [dict get [::study::texts $doubled $library $wire] case.tcl] ""]
        set plain_text [regsub -all -line {^#.*$} [dict get [::study::texts $plain $library $wire] case.tcl] ""]
        list [round [expr {[dict get $doubled shielded target] / [dict get $plain shielded target]}]] \
            [expr {[dict get $doubled slew] == [dict get $plain slew]}] \
            [dict get $text target_multiple] [dict exists $plain_text target_multiple]
    } {6.66667 1 2 0}

    foreach {name multiple} {letters 2x zero 0 negative -2 spare_zero 15.0 exponent 1e1} {
        test generate-bad-multiple-$name "a multiple of Rd of '$multiple' fails with its line" -body {
            ::study::seeds [seed_file "met1 3 11 sky130_fd_sc_hd__inv_1 A shielded fast\nmet1 3 12 sky130_fd_sc_hd__inv_1 A shielded fast $multiple\n"]
        } -returnCodes error -match glob -result "*seeds.txt:2: the multiple of Rd '$multiple' is not a positive number in plain digits without spare zeros, such as 15 or 2.5"
    }

    test generate-multiple-light {a multiple of Rd on a light seed line fails with its line} -body {
        ::study::seeds [seed_file "met1 3 11 sky130_fd_sc_hd__inv_1 A light fast 2\n"]
    } -returnCodes error -match glob -result {*seeds.txt:1: the light band takes no multiple of Rd, only the shielded band does}

    test generate-shield-thesis018 {a shielded stratum on thesis018 fails} -body {
        ::study::seeds [seed_file "thesis018 3 11 sky130_fd_sc_hd__inv_1 A shielded fast\n"]
    } -returnCodes error -match glob -result {*seeds.txt:1: the shielded band takes the workloads met1, not thesis018}

    test generate-unknown-band {an unknown load band fails} -body {
        ::study::seeds [seed_file "met1 3 11 sky130_fd_sc_hd__inv_1 A medium fast\n"]
    } -returnCodes error -match glob -result {*seeds.txt:1: the load band 'medium' or input 'fast' is not light, heavy or shielded and fast or slow}

    puts "generate: segments by hand"

    # met1 from the kit's LEF: 0.125 ohm per square, 25.7784e-6 pF per square
    # micron, 40.567e-6 pF per micron of edge, 0.14 um wide. A 10 um segment
    # has 0.125 * 10 / 0.14 = 8.92857 ohm and
    # 25.7784e-6 * 0.14 * 10 + 2 * 40.567e-6 * 10 = 3.609e-5 + 8.1134e-4 = 8.4743e-4 pF.
    test generate-segment-met1 {a met1 segment matches the hand calculation from the LEF's values} {
        lmap value [::study::segment [::study::wire met1 sky130A] 10.0] {round $value}
    } {8.92857 8.4743e-16}

    # thesis018 from Table 3.1: 0.04256 ohm per square, 0.0375 fF per square
    # micron, 0.04 fF per micron, 0.5 um wide. A 10 um segment has
    # 0.04256 * 10 / 0.5 = 0.8512 ohm and 0.0375 * 0.5 * 10 + 2 * 0.04 * 10 = 0.9875 fF.
    test generate-segment-thesis018 {a thesis018 segment matches the hand calculation from Table 3.1} {
        lmap value [::study::segment [::study::wire thesis018 sky130A] 10.0] {round $value}
    } {0.8512 9.875e-16}

    puts "generate: bad inputs"

    test generate-bad-seed-list {a garbled seed list fails with its line} -body {
        ::study::seeds [seed_file "met1 5 11\nmet1 five 12\n"]
    } -returnCodes error -match glob -result {*seeds.txt:2: met1 takes the sink counts 3, 4, *, not 'five'}

    test generate-bad-seed-shape {a seed line of the wrong length fails} -body {
        ::study::seeds [seed_file "met1 5\n"]
    } -returnCodes error -match glob -result {*seeds.txt:1: 'met1 5' is neither *}

    test generate-unknown-workload {an unknown workload fails} -body {
        ::study::seeds [seed_file "met2 5 11\n"]
    } -returnCodes error -match glob -result {*seeds.txt:1: unknown workload 'met2'; the workloads are thesis018, met1}

    test generate-no-kit {a kit that is not there fails} -body {
        ::study::wire met1 nokit
    } -returnCodes error -match glob -result {the kit nokit has no technology LEF at *}

    test generate-garbled-lef {a technology LEF whose met1 lacks its edge capacitance fails} -body {
        set lef [file join $folder garbled [::study::setting techlef]]
        file mkdir [file dirname $lef]
        set channel [open $lef w]
        puts $channel "LAYER met1\n  TYPE ROUTING ;\n  WIDTH 0.14 ;\n  CAPACITANCE CPERSQDIST 25.7784E-6 ;\n  RESISTANCE RPERSQ 0.125 ;\nEND met1"
        close $channel
        set saved $::env(PDK_ROOT)
        set ::env(PDK_ROOT) $folder
        set status [catch {::study::wire met1 garbled} message]
        set ::env(PDK_ROOT) $saved
        if {$status} {
            error $message
        }
        set message
    } -returnCodes error -match glob -result {*layer met1 gives no positive fringe value}

    test generate-missing-seed-list {a missing seed list fails} -body {
        ::study::seeds [file join $folder none.txt]
    } -returnCodes error -match glob -result {*none.txt: cannot be read}
}

namespace delete ::test::generate
