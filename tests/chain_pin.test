# Driver-pin responses of RC chains against ngspice

source [file join $::root tests rc_chain.tcl]

namespace eval ::test::chain_pin {
    namespace import ::tcltest::test
    variable folder [file join $::root build test chain_pin]
    variable seed 7919
    variable count 4
    variable levels {0.1 0.5 0.9}
    variable tolerance 0.005
    variable step_input {{0.5 0.0 0} {0.5 0.0 0}}
    variable models {pi two_segment}
    file delete -force $folder
    file mkdir $folder

    # The source rises from 0 to 1 V over this time. The response to that
    # ramp lies between the step response and the step response one rise
    # later, so every ngspice crossing is late by at most the rise.
    variable rise 1e-15

    variable chains [::test::rc_chain::chains $seed $count]
    variable passes [dict create]

    # Give the value of a waveform at t, term by term. A term of time
    # constant zero is the step, which is whole at any t above zero.
    proc value {waveform t} {
        set sum 0.0
        foreach term $waveform {
            lassign $term a tau power
            if {$tau == 0.0} {
                set sum [expr {$sum + ($t > 0.0 ? $a : 0.0)}]
            } elseif {$power == 0} {
                set sum [expr {$sum + $a * (1.0 - exp(-$t / $tau))}]
            } else {
                set sum [expr {$sum + $a * $t / $tau * exp(-$t / $tau)}]
            }
        }
        return $sum
    }

    # Give the jump of a waveform at t = 0, its step terms
    proc jump {waveform} {
        set sum 0.0
        foreach term $waveform {
            if {[lindex $term 1] == 0.0} {
                set sum [expr {$sum + [lindex $term 0]}]
            }
        }
        return $sum
    }

    # Give the time at which a rising waveform first reaches level. A level
    # at or below the jump is reached at 0, and any other by bisection on
    # the value over a bracket that doubles from the slowest time constant.
    proc crossing {waveform level} {
        if {[jump $waveform] >= $level} {
            return 0.0
        }
        set high [tcl::mathfunc::max {*}[lmap term $waveform {lindex $term 1}]]
        for {set k 0} {[value $waveform $high] < $level} {incr k} {
            if {$k == 60} {
                error "the waveform never reaches $level"
            }
            set high [expr {2.0 * $high}]
        }
        set low 0.0
        for {set k 0} {$k < 100} {incr k} {
            set middle [expr {0.5 * ($low + $high)}]
            if {[value $waveform $middle] < $level} {
                set low $middle
            } else {
                set high $middle
            }
        }
        return [expr {0.5 * ($low + $high)}]
    }

    # Give a measure's name for a probe and a level
    proc label {probe level} {
        return [format %s_t%02d $probe [expr {round($level * 100)}]]
    }

    # Run a deck of elements driven from the node in, with its measures, in
    # a fresh folder and one thread. Gives the log.
    proc simulate {name elements probes measures stop step} {
        variable folder
        variable rise
        if {[auto_execok ngspice] eq ""} {
            error "ngspice is not on the PATH"
        }
        set run [file join $folder $name]
        file delete -force $run
        file mkdir $run

        # Tighten reltol from its default of 1e-3, so that the step control
        # holds the crossings far inside the tolerance
        set deck [list "* Chain pin test $name" "vstep in 0 pwl(0 0 $rise 1)" {*}$elements \
            ".option reltol=1e-6" \
            ".tran $step $stop 0 $step" \
            ".save [join [lmap probe $probes {string cat v( $probe )}]]" {*}$measures ".end"]
        ::char::write [file join $run deck.sp] "[join $deck \n]\n"
        ::char::write [file join $run .spiceinit] "set num_threads=1\n"
        set here [pwd]
        cd $run
        try {
            exec ngspice -b deck.sp >& deck.log
        } trap CHILDSTATUS {message} {
            error "$name: ngspice failed, see [file join $run deck.log]"
        } finally {
            cd $here
        }
        set channel [open [file join $run deck.log]]
        set log [read $channel]
        close $channel
        return $log
    }

    # Read the named measures from an ngspice log as a dict of name to
    # seconds. An error line, a missing or doubled result and a result that
    # is no number each fail, so a lost measure never passes.
    proc parse {log names where} {
        if {[regexp -nocase -line $::char::measure::errors $log line] || [regexp $::char::measure::aborted $log line]} {
            error "$where: ngspice says '[string trim $line]'"
        }
        set found [dict create]
        foreach name $names {
            set lines [regexp -all -inline -line "^\\s*$name\\s*=.*$" $log]
            if {[llength $lines] != 1} {
                error "$where: the log holds [llength $lines] result lines for $name"
            }
            if {![regexp "^\\s*$name\\s*=\\s*(\\S+)\\s*$" [lindex $lines 0] -> value] || ![string is double -strict $value]} {
                error "$where: the result line '[string trim [lindex $lines 0]]' holds no number"
            }
            dict set found $name $value
        }
        return $found
    }

    # Give the measure lines of a probe's crossings
    proc measures {probe levels} {
        return [lmap level $levels {format ".meas tran %s when v(%s)=%g rise=1" [label $probe $level] $probe $level}]
    }

    # Give the deck lines of the pin model that a pin response used, with
    # the source behind Rd. The pi model is Cnear at the pin, then R to
    # Cfar. The two-segment model leaves the pin between Rd and R1, then C1
    # at the near node and R2 to C2.
    proc pin_network {chain response prefix} {
        set moments [dict get $chain moments n1]
        set pin ${prefix}_pin
        set lines [list [format "r%s_d in %s %.2f" $prefix $pin [dict get $chain rd]]]
        if {[dict get $response model] eq "pi"} {
            set pi [dict get $moments pi]
            if {[dict get $pi cnear] > 0.0} {
                lappend lines [format "c%s_near %s 0 %.17g" $prefix $pin [dict get $pi cnear]]
            }
            lappend lines [format "r%s_far %s %s_far %.17g" $prefix $pin $prefix [dict get $pi r]] \
                [format "c%s_far %s_far 0 %.17g" $prefix $prefix [dict get $pi cfar]]
            return $lines
        }
        set model [::jetra::moments::two_segment [dict get $moments moments]]
        lappend lines [format "r%s_near %s %s_near %.17g" $prefix $pin $prefix [dict get $model r1]] \
            [format "c%s_near %s_near 0 %.17g" $prefix $prefix [dict get $model c1]] \
            [format "r%s_far %s_near %s_far %.17g" $prefix $prefix $prefix [dict get $model r2]] \
            [format "c%s_far %s_far 0 %.17g" $prefix $prefix [dict get $model c2]]
        return $lines
    }

    # Give the EDM pass of every chain from the step behind Rd with a pin
    # model, as a dict from chain name to {ok pass} or {failed message},
    # each chain and model run once for the tests that read them
    proc passes {model} {
        variable chains
        variable passes
        if {![dict exists $passes $model]} {
            set results [dict create]
            foreach chain $chains {
                set name [dict get $chain name]
                if {[catch {::jetra::edm::pass [dict get $chain tree] [dict get $chain moments] [dict get $chain rd] 0.0 $model} pass]} {
                    dict set results $name [list failed $pass]
                } else {
                    dict set results $name [list ok $pass]
                }
            }
            dict set passes $model $results
        }
        return [dict get $passes $model]
    }

    puts "chain_pin: $count chains of ten elements from the seed $seed"
    foreach chain $chains {
        puts [format "chain_pin:   %s, Rd %.2f ohm, %.3f pF in all" [dict get $chain name] [dict get $chain rd] \
            [expr {[lindex [dict get $chain moments n1 moments] 0] * 1e12}]]
    }

    test chain-rc-seed {the chains are drawn from the seed alone, with every element in its range and the tree in its order} -body {
        set again [::test::rc_chain::chains $seed $count]
        set first [::test::rc_chain::chain $seed]
        set result [list [expr {[lmap chain $again {dict get $chain resistances}] eq [lmap chain $chains {dict get $chain resistances}]}] \
            [expr {[dict get $first capacitances] eq [dict get [lindex $chains 0] capacitances]}]]
        lassign $::test::rc_chain::ohms low_ohms high_ohms
        lassign $::test::rc_chain::farads low_farads high_farads
        set inside 1
        foreach chain $chains {
            foreach r [dict get $chain resistances] c [dict get $chain capacitances] {
                set inside [expr {$inside && $r >= $low_ohms && $r <= $high_ohms && $c >= $low_farads && $c <= $high_farads}]
            }
        }
        set tree [dict get [lindex $chains 0] tree]
        lappend result $inside [dict get $tree root] [dict get $tree order] [dict get $tree sinks] \
            [expr {[dict get [lindex $chains 0] rd] == [lindex [dict get [lindex $chains 0] resistances] 0]}]
    } -result {1 1 1 n1 {n1 n2 n3 n4 n5 n6 n7 n8 n9 n10} n10 1}

    puts "chain_pin: the exact pin response against ngspice"

    foreach model $models {
        test chain-pin-ngspice-[string map {_ -} $model] "the exact $model pin response to a step behind Rd crosses 10%, 50% and 90% within [expr {100 * $tolerance}]% of ngspice, and at 0 in both where the step's jump passes the level" -body {
            set elements {}
            set probes {}
            set lines {}
            set names {}
            set expected [dict create]
            set misses {}
            set latest 0.0
            set longest 0.0

            # Build each chain's pin network and its exact crossings
            foreach chain $chains {
                set name [dict get $chain name]
                set prefix p[string range $name 5 end]
                set response [::jetra::edm::pin $step_input [dict get $chain rd] [dict get $chain moments n1] $model "$name, node n1"]
                if {[dict get $response model] ne $model} {
                    lappend misses "$name fell back to the [dict get $response model] model: [dict get $response reason]"
                }
                set waveform [dict get $response waveform]
                lappend elements {*}[pin_network $chain $response $prefix]
                lappend probes ${prefix}_pin
                lappend lines {*}[measures ${prefix}_pin $levels]
                foreach level $levels {
                    set time [crossing $waveform $level]
                    dict set expected [label ${prefix}_pin $level] [list $name $level $time [jump $waveform]]
                    set longest [expr {max($longest, $time)}]
                }
                lappend names {*}[lmap level $levels {label ${prefix}_pin $level}]
            }

            # Step finely against the earliest crossing after the jump
            set stop [expr {1.2 * max($longest, 1e-12)}]
            set earliest $stop
            dict for {measure item} $expected {
                set time [lindex $item 2]
                if {$time > 0.0} {
                    set earliest [expr {min($earliest, $time)}]
                }
            }
            set step [expr {$earliest / 50.0}]
            set found [parse [simulate pin_$model $elements $probes $lines $stop $step] $names "pin_$model"]

            # Compare each crossing. A level at or below the jump is crossed
            # at 0 by the exact response and within the rise and one step
            # by ngspice, where a ratio of times would mean nothing.
            set worst 0.0
            set instant 0
            set report [dict create]
            dict for {measure item} $expected {
                lassign $item name level time jump
                set simulated [dict get $found $measure]
                if {$time == 0.0} {
                    incr instant
                    set latest [expr {max($latest, $simulated)}]
                    dict lappend report $name [format "%g%% at the jump %.3f, ngspice %.2g s" [expr {100 * $level}] $jump $simulated]
                    if {$simulated < 0.0 || $simulated > $rise + $step} {
                        lappend misses [format "%s %g%%: the jump %.4f passes the level, but ngspice crosses at %.3g s" $name [expr {100 * $level}] $jump $simulated]
                    }
                    continue
                }
                set error [expr {$time / $simulated - 1.0}]
                set worst [expr {max($worst, abs($error))}]
                dict lappend report $name [format "%g%% %.4g s %+.4f%%" [expr {100 * $level}] $time [expr {100 * $error}]]
                if {abs($error) > $tolerance} {
                    lappend misses [format "%s %g%%: %.6g s against ngspice's %.6g s, %+.3f%%" $name [expr {100 * $level}] $time $simulated [expr {100 * $error}]]
                }
            }
            dict for {name parts} $report {
                puts "chain_pin:   $name [join $parts {, }]"
            }
            set jumps [expr {$instant == 0 ? "none at the jump" : [format "%d at the jump with ngspice at most %.2g s" $instant $latest]}]
            puts [format "chain_pin: %s pin, worst crossing error %.4f%% over %d crossings, %s, step %.3g s to %.3g s" \
                $model [expr {100 * $worst}] [expr {[dict size $expected] - $instant}] $jumps $step $stop]
            set misses
        } -result {}
    }

    puts "chain_pin: garbled ngspice logs"

    variable good_log "Measurements for Transient Analysis\n\np1_pin_t10          =   2.50779e-12\np1_pin_t50          =   1.65945e-11\n"
    foreach {case log message} [list \
        missing "Measurements for Transient Analysis\n\np1_pin_t10          =   2.50779e-12\n" \
            {garbled: the log holds 0 result lines for p1_pin_t50} \
        doubled "$good_log\np1_pin_t50          =   1.65945e-11\n" \
            {garbled: the log holds 2 result lines for p1_pin_t50} \
        text "Measurements for Transient Analysis\n\np1_pin_t10          =   2.50779e-12\np1_pin_t50          =   failed\n" \
            {garbled: the result line 'p1_pin_t50          =   failed' holds no number} \
        truncated "Measurements for Transient Analysis\n\np1_pin_t10          =   2.50779e-12\np1_pin_t50          =\n" \
            {garbled: the result line 'p1_pin_t50          =' holds no number} \
        error "$good_log\nError: measure  p1_pin_t90  when(WHEN) : out of interval\n" \
            {garbled: ngspice says 'Error: measure  p1_pin_t90  when(WHEN) : out of interval'} \
        aborted "$good_log\ndoAnalyses: TRAN:  Timestep too small\n" \
            {garbled: ngspice says 'Timestep too small'}] {
        test chain-pin-garbled-$case "a log with a $case measure fails rather than passes" -body {
            parse $log {p1_pin_t10 p1_pin_t50} garbled
        } -returnCodes error -result $message
    }

    test chain-pin-good-log {the whole log parses to its numbers} -body {
        parse $good_log {p1_pin_t10 p1_pin_t50} good
    } -result {p1_pin_t10 2.50779e-12 p1_pin_t50 1.65945e-11}

    puts "chain_pin: EDM on the whole chains against ngspice, a measured figure"

    # Hold only that ngspice ran and parsed, and print EDM's error. A chain
    # whose pass fails is printed here and listed by chain-edm-every-chain.
    test chain-edm-figure {the whole chains run in ngspice and parse, and EDM's 50% delay error by depth and the far node's 10% error are printed for each pin model} -body {
        set elements {}
        set probes {}
        set lines {}
        set names {}
        set earliest ""
        set stop 0.0

        # Build the whole chains and their measures
        foreach chain $chains {
            set name [dict get $chain name]
            set prefix c[string range $name 5 end]
            lappend elements {*}[::test::rc_chain::netlist $chain in $prefix]
            foreach node [dict get $chain nodes] {
                set levels_here [expr {$node eq "n10" ? {0.1 0.5} : {0.5}}]
                lappend probes ${prefix}_$node
                lappend lines {*}[measures ${prefix}_$node $levels_here]
                lappend names {*}[lmap level $levels_here {label ${prefix}_$node $level}]
            }

            # Bound the run by the far node's Elmore delay with Rd, which
            # lies above its 50% delay for a step into an RC tree
            set total [lindex [dict get $chain moments n1 moments] 0]
            set elmore [expr {[dict get $chain moments n10 elmore] + [dict get $chain rd] * $total}]
            set stop [expr {max($stop, 1.2 * $elmore)}]

            # Step finely against the pin's 50% crossing with its pi model
            set response [::jetra::edm::pin $step_input [dict get $chain rd] [dict get $chain moments n1] pi "$name, node n1"]
            set first [crossing [dict get $response waveform] 0.5]
            set earliest [expr {$earliest eq "" ? $first : min($earliest, $first)}]
        }
        set step [expr {$earliest / 100.0}]
        set found [parse [simulate whole $elements $probes $lines $stop $step] $names whole]
        puts [format "chain_pin:   ngspice parsed %d measures, step %.3g s to %.3g s" [dict size $found] $step $stop]

        # Gather EDM's errors of each model
        foreach model $models {
            set results [passes $model]
            set errors [dict create]
            set header [format "chain_pin:   %-7s" depth]
            foreach chain $chains {
                set name [dict get $chain name]
                append header [format " %10s" $name]
                lassign [dict get $results $name] status pass
                if {$status ne "ok"} {
                    continue
                }
                set prefix c[string range $name 5 end]
                foreach node [dict get $chain nodes] {
                    set simulated [dict get $found [label ${prefix}_$node 0.5]]
                    dict set errors $name $node [expr {[dict get $pass nodes $node t50] / $simulated - 1.0}]
                }
                set far [crossing [dict get $pass nodes n10 waveform] 0.1]
                dict set errors $name far [expr {$far / [dict get $found [label ${prefix}_n10 0.1]] - 1.0}]
                if {[dict get $pass model] ne $model} {
                    puts "chain_pin:   $name fell back to the [dict get $pass model] model: [dict get $pass reason]"
                }
            }

            # Print a row a depth and the far node's 10% row
            puts "chain_pin:   $model pin model, EDM's 50% delay error against ngspice by depth"
            puts "$header      worst"
            set rows [lmap node [dict get [lindex $chains 0] nodes] {list $node [dict get [lindex $chains 0] tree depth $node]}]
            lappend rows {far 10%}
            foreach row $rows {
                lassign $row node depth
                set text [format "chain_pin:   %-7s" [expr {$node eq "far" ? "n10 10%" : $depth}]]
                set worst ""
                foreach chain $chains {
                    set name [dict get $chain name]
                    if {![dict exists $errors $name $node]} {
                        append text [format " %10s" failed]
                        continue
                    }
                    set error [dict get $errors $name $node]
                    append text [format " %+9.2f%%" [expr {100 * $error}]]
                    if {$worst eq "" || abs($error) > abs($worst)} {
                        set worst $error
                    }
                }
                append text [expr {$worst eq "" ? "     none" : [format " %+9.2f%%" [expr {100 * $worst}]]}]
                puts $text
            }
            dict for {name result} $results {
                lassign $result status message
                if {$status ne "ok"} {
                    puts "chain_pin:   $name $model pass failed: $message"
                }
            }
        }
        expr {[dict size $found] == [llength $names]}
    } -result 1

    # Fail while any chain's pass fails, naming the chain and the model
    test chain-edm-every-chain {the EDM pass fits every node of every chain from the step behind Rd with each pin model} -body {
        set misses {}
        foreach model $models {
            dict for {name result} [passes $model] {
                if {[lindex $result 0] ne "ok"} {
                    lappend misses "$name $model"
                }
            }
        }
        set misses
    } -result {}
}

namespace delete ::test::chain_pin
