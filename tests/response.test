# Responses of RC segments to exponential inputs

namespace eval ::test::response {
    namespace import ::tcltest::test
    variable folder [file join $::root build test response]
    variable where "test net, node n1"
    file delete -force $folder
    file mkdir $folder

    # Give the largest difference of two lists of numbers
    proc largest {first second} {
        set worst 0.0
        foreach a $first b $second {
            set worst [expr {max($worst, abs($a - $b))}]
        }
        return $worst
    }

    # Give a waveform's values at the given times
    proc values {waveform times} {
        return [lmap t $times {::jetra::response::value $waveform $t}]
    }

    # Give count evenly spaced times up to last, without zero
    proc spaced {last count} {
        set times {}
        for {set k 1} {$k <= $count} {incr k} {
            lappend times [expr {$k * $last / $count}]
        }
        return $times
    }

    # Give the largest time constant of a waveform
    proc slowest {waveform} {
        return [tcl::mathfunc::max {*}[lmap term $waveform {lindex $term 1}]]
    }

    # Give the time at which a rising waveform crosses level, by bisection
    # on value over a bracket that doubles from the slowest time constant
    proc crossing {waveform level} {
        set high [slowest $waveform]
        for {set k 0} {[::jetra::response::value $waveform $high] < $level} {incr k} {
            if {$k == 60} {
                error "the waveform never reaches $level"
            }
            set high [expr {2.0 * $high}]
        }
        set low 0.0
        for {set k 0} {$k < 80} {incr k} {
            set middle [expr {0.5 * ($low + $high)}]
            if {[::jetra::response::value $waveform $middle] < $level} {
                set low $middle
            } else {
                set high $middle
            }
        }
        return [expr {0.5 * ($low + $high)}]
    }

    # Give the input, a sum of a (1 - exp(-t/b)) terms, at time t
    proc drive {input t} {
        set sum 0.0
        foreach term $input {
            lassign $term a b
            set sum [expr {$sum + $a * (1.0 - exp(-$t / $b))}]
        }
        return $sum
    }

    # Invert a square matrix, a list of rows, by Gauss-Jordan elimination
    # with partial pivoting
    proc invert {matrix} {
        set n [llength $matrix]
        set rows {}
        for {set i 0} {$i < $n} {incr i} {
            set unit [lrepeat $n 0.0]
            lset unit $i 1.0
            lappend rows [concat [lindex $matrix $i] $unit]
        }
        for {set column 0} {$column < $n} {incr column} {
            set best $column
            for {set i $column} {$i < $n} {incr i} {
                if {abs([lindex $rows $i $column]) > abs([lindex $rows $best $column])} {
                    set best $i
                }
            }
            if {[lindex $rows $best $column] == 0.0} {
                error "the matrix is singular"
            }
            set swap [lindex $rows $best]
            lset rows $best [lindex $rows $column]
            set pivot [lindex $swap $column]
            set swap [lmap x $swap {expr {$x / $pivot}}]
            lset rows $column $swap
            for {set i 0} {$i < $n} {incr i} {
                if {$i == $column} {
                    continue
                }
                set factor [lindex $rows $i $column]
                lset rows $i [lmap x [lindex $rows $i] y $swap {expr {$x - $factor * $y}}]
            }
        }
        return [lmap row $rows {lrange $row $n end}]
    }

    # Integrate the network's nodal equations, C1 v1' = (vin - v1)/R1 -
    # (v1 - v2)/R2 and C2 v2' = (v1 - v2)/R2, from rest with the 3-stage
    # Radau IIA method, which is L-stable, stiffly accurate and of order 5,
    # so that it keeps C1 near zero and the C1 = 0 equations as written.
    # Works in picoseconds, kilo-ohms and femtofarads. Gives v1 at the
    # times of spaced last count, with steps per interval between them.
    proc integrate {input r1 c1 r2 c2 last count steps} {
        set g1 [expr {1e3 / $r1}]
        set g2 [expr {1e3 / $r2}]
        set mass [list [list [expr {$c1 * 1e15}] 0.0] [list 0.0 [expr {$c2 * 1e15}]]]
        set jacobian [list [list [expr {-$g1 - $g2}] $g2] [list $g2 [expr {-$g2}]]]
        set drive_column [list $g1 0.0]
        set input_ps [lmap term $input {lreplace $term 1 1 [expr {[lindex $term 1] * 1e12}]}]
        set h [expr {$last * 1e12 / $count / $steps}]

        # Set the Radau IIA tableau
        set root6 [expr {sqrt(6.0)}]
        set nodes [list [expr {(4.0 - $root6) / 10.0}] [expr {(4.0 + $root6) / 10.0}] 1.0]
        set tableau [list \
            [list [expr {(88.0 - 7.0 * $root6) / 360.0}] [expr {(296.0 - 169.0 * $root6) / 1800.0}] [expr {(-2.0 + 3.0 * $root6) / 225.0}]] \
            [list [expr {(296.0 + 169.0 * $root6) / 1800.0}] [expr {(88.0 + 7.0 * $root6) / 360.0}] [expr {(-2.0 - 3.0 * $root6) / 225.0}]] \
            [list [expr {(16.0 - $root6) / 36.0}] [expr {(16.0 + $root6) / 36.0}] [expr {1.0 / 9.0}]]]
        set weights [lindex $tableau 2]

        # Invert the stage matrix, blocks M delta_ij - h a_ij J
        set stage {}
        for {set i 0} {$i < 3} {incr i} {
            foreach p {0 1} {
                set row {}
                for {set j 0} {$j < 3} {incr j} {
                    foreach q {0 1} {
                        set entry [expr {-$h * [lindex $tableau $i $j] * [lindex $jacobian $p $q]}]
                        if {$i == $j} {
                            set entry [expr {$entry + [lindex $mass $p $q]}]
                        }
                        lappend row $entry
                    }
                }
                lappend stage $row
            }
        }
        set inverse [invert $stage]

        # Fold one step into y' = P y + sum_i u_i Q_i, with
        # L_i = h sum_j b_j W_ji, P = I + sum_i L_i J and Q_i = L_i g
        set step {{1.0 0.0} {0.0 1.0}}
        set gains {}
        for {set i 0} {$i < 3} {incr i} {
            set block {{0.0 0.0} {0.0 0.0}}
            for {set j 0} {$j < 3} {incr j} {
                foreach p {0 1} {
                    foreach q {0 1} {
                        lset block $p $q [expr {[lindex $block $p $q]
                            + $h * [lindex $weights $j] * [lindex $inverse [expr {2 * $j + $p}] [expr {2 * $i + $q}]]}]
                    }
                }
            }
            foreach p {0 1} {
                foreach q {0 1} {
                    lset step $p $q [expr {[lindex $step $p $q] + [lindex $block $p 0] * [lindex $jacobian 0 $q]
                        + [lindex $block $p 1] * [lindex $jacobian 1 $q]}]
                }
            }
            lappend gains [list [expr {[lindex $block 0 0] * [lindex $drive_column 0] + [lindex $block 0 1] * [lindex $drive_column 1]}] \
                [expr {[lindex $block 1 0] * [lindex $drive_column 0] + [lindex $block 1 1] * [lindex $drive_column 1]}]]
        }
        lassign $step row0 row1
        lassign $row0 p00 p01
        lassign $row1 p10 p11
        lassign $gains gain0 gain1 gain2
        lassign $nodes c0 c1_node c2_node

        # March from rest
        set v1 0.0
        set v2 0.0
        set t 0.0
        set result {}
        for {set sample 1} {$sample <= $count} {incr sample} {
            for {set k 0} {$k < $steps} {incr k} {
                set u0 [drive $input_ps [expr {$t + $c0 * $h}]]
                set u1 [drive $input_ps [expr {$t + $c1_node * $h}]]
                set u2 [drive $input_ps [expr {$t + $c2_node * $h}]]
                set next1 [expr {$p00 * $v1 + $p01 * $v2 + $u0 * [lindex $gain0 0] + $u1 * [lindex $gain1 0] + $u2 * [lindex $gain2 0]}]
                set v2 [expr {$p10 * $v1 + $p11 * $v2 + $u0 * [lindex $gain0 1] + $u1 * [lindex $gain1 1] + $u2 * [lindex $gain2 1]}]
                set v1 $next1
                set t [expr {($sample - 1) * $steps * $h + ($k + 1) * $h}]
            }
            lappend result $v1
        }
        return $result
    }

    # Give the integration at the sampled times, checked against the same
    # integration with half the step
    proc reference {input r1 c1 r2 c2 last} {
        set coarse [integrate $input $r1 $c1 $r2 $c2 $last 20 200]
        set fine [integrate $input $r1 $c1 $r2 $c2 $last 20 400]
        if {[largest $coarse $fine] > 1e-10} {
            error "the integration moves by [largest $coarse $fine] when its step is halved"
        }
        return $fine
    }

    # Give every tree of the committed generated cases and the fit cases,
    # each sink loaded with its rising pin capacitance from case.tcl
    proc trees {} {
        set trees {}
        foreach place {met1 thesis018 fit/met1 fit/thesis018} {
            foreach path [lsort [glob [file join $::root tests cases $place * net.spef]]] {
                set channel [open [file join [file dirname $path] case.tcl]]
                set description [regsub -all -line {^#.*$} [read $channel] ""]
                close $channel
                set loads [dict create]
                foreach receiver [dict get $description receivers] {
                    dict set loads [dict get $receiver instance]:[dict get $receiver pin] [dict get $receiver rise]
                }
                dict for {name net} [dict get [::jetra::spef::read $path] nets] {
                    set pins [dict create]
                    foreach sink [dict get $net sinks] {
                        if {![dict exists $loads $sink]} {
                            error "$path: the sink $sink has no capacitance in case.tcl"
                        }
                        dict set pins $sink [list rise [dict get $loads $sink] fall [dict get $loads $sink]]
                    }
                    lappend trees [::jetra::tree::build "$place/[file tail [file dirname $path]] $name" $net $pins rise]
                }
            }
        }
        return $trees
    }

    # Give the response of a node through its pi model, R1 being the
    # resistor into it
    proc through {input r1 pi y1 where} {
        if {[dict get $pi leaf]} {
            return [list leaf [::jetra::response::leaf $input $r1 $y1 $where]]
        }
        if {[dict get $pi zero]} {
            return [list zero [::jetra::response::segment $input $r1 0.0 [dict get $pi r] [dict get $pi cfar] $where]]
        }
        return [list segment [::jetra::response::segment $input $r1 [dict get $pi cnear] [dict get $pi r] [dict get $pi cfar] $where]]
    }

    puts "response: committed and fit cases"

    test response-cases {every node of every committed and fit case starts at 0, ends at 1 and has coefficients summing to 1} -body {
        set started [clock milliseconds]
        set input {{0.5 20e-12 0} {0.5 20e-12 0}}
        set counts [dict create segment 0 leaf 0 zero 0 tap 0 unfitted 0 limits 0]
        set misses {}
        set trees [trees]
        foreach tree $trees {
            set result [::jetra::moments::compute $tree]
            set pin [dict get $tree root]
            foreach node [dict get $tree order] {
                set place "[dict get $tree net], node $node"
                set pi [dict get $result $node pi]
                set moments [dict get $result $node moments]
                if {$node eq $pin} {
                    set responses [list [through $input 3000.0 $pi [lindex $moments 0] $place]]
                    set model [::jetra::moments::two_segment $moments]
                    if {[dict exists $model failed]} {
                        dict incr counts unfitted
                    } else {
                        lappend responses [list tap [::jetra::response::tap $input 3000.0 $model $place]]
                    }
                } else {
                    set responses [list [through $input [dict get $tree ohms $node] $pi [lindex $moments 0] $place]]
                }
                foreach response $responses {
                    lassign $response kind waveform
                    dict incr counts $kind
                    if {[lsearch -index 2 $waveform 1] >= 0} {
                        dict incr counts limits
                    }
                    set start [::jetra::response::value $waveform 0.0]
                    set end [::jetra::response::value $waveform [expr {50.0 * [slowest $waveform]}]]
                    set sum [::jetra::response::final $waveform]
                    if {$start != 0.0 || abs($end - 1.0) > 1e-9 || abs($sum - 1.0) > 1e-9 || [llength $waveform] != 4} {
                        lappend misses "$place $kind: start $start, end $end, sum $sum, [llength $waveform] terms"
                    }
                }
            }
        }
        puts "response: [llength $trees] trees, [dict get $counts segment] two-segment responses, [dict get $counts zero] with C1 = 0,\
            [dict get $counts leaf] leaves, [dict get $counts tap] driver taps ([dict get $counts unfitted] drivers without a two-segment model),\
            [dict get $counts limits] evaluated as a limit, in [expr {[clock milliseconds] - $started}] ms"
        set misses
    } -result {}

    # The network of the pole points: R1 800 ohm, C1 10 fF, R2 1200 ohm,
    # C2 15 fF, whose poles are about 33.7 ps and 4.27 ps
    variable network {800.0 10e-15 1200.0 15e-15}
    lassign [::jetra::response::network {*}$network] poles
    variable tau1 [lindex $poles 0]
    variable tau2 [lindex $poles 1]
    variable distances {1e-3 1e-6 1e-9}

    # Set the bounds on the move from the limit per unit of distance, each
    # just above the ratio seen at 1e-3 (0.2955, 0.1132 and 0.1448)
    variable bounds {tau1 0.30 tau2 0.115 zero 0.15}

    # Give a point's input and network at a relative distance from the
    # singular value. The C1 point has C1 = distance C2 and is reached from
    # above only, since a C1 below zero is refused.
    proc point {name distance} {
        variable network
        variable tau1
        variable tau2
        lassign $network r1 c1 r2 c2
        switch -- $name {
            tau1 {
                set b [expr {$tau1 * (1.0 + $distance)}]
                return [list [list [list 0.5 $b 0] [list 0.5 $b 0]] $r1 $c1 $r2 $c2]
            }
            tau2 {
                set b [expr {$tau2 * (1.0 + $distance)}]
                return [list [list [list 0.7 $b 0] {0.3 15e-12 0}] $r1 $c1 $r2 $c2]
            }
            zero {
                return [list {{0.5 20e-12 0} {0.5 20e-12 0}} 400.0 [expr {$distance * 15e-15}] 1100.0 15e-15]
            }
        }
    }

    # Give the sampled times of a point
    proc point_times {name} {
        lassign [point $name 0.0] input r1 c1 r2 c2
        return [spaced [expr {5.0 * [slowest [::jetra::response::segment $input $r1 $c1 $r2 $c2 $name]]}] 20]
    }

    puts "response: singular points against the Radau IIA integration"

    variable worst_integration 0.0
    foreach name {tau1 tau2 zero} {
        test response-limit-$name "the limit at the $name point agrees with the integration within 1e-7, and the response near it moves in proportion to the distance" -body {
            set times [point_times $name]
            set last [lindex $times end]
            lassign [point $name 0.0] input r1 c1 r2 c2
            set limit [values [::jetra::response::segment $input $r1 $c1 $r2 $c2 $name] $times]
            set gap [largest $limit [reference $input $r1 $c1 $r2 $c2 $last]]
            set worst_integration [expr {max($worst_integration, $gap)}]
            set result [list [expr {$gap <= 1e-7}]]
            set sides {1.0 -1.0}
            if {$name eq "zero"} {
                set sides {1.0}
            }
            set ratios {}
            foreach distance $distances {
                foreach side $sides {
                    lassign [point $name [expr {$side * $distance}]] input r1 c1 r2 c2
                    set near [values [::jetra::response::segment $input $r1 $c1 $r2 $c2 $name] $times]
                    set gap [largest $near [reference $input $r1 $c1 $r2 $c2 $last]]
                    set worst_integration [expr {max($worst_integration, $gap)}]
                    set move [largest $near $limit]
                    lappend ratios [expr {$move / $distance}]
                    puts "response: $name at [expr {$side * $distance}]: [format %.2e $gap] from the integration, moved [format %.3e $move] from the limit"
                    lappend result [expr {$gap <= 1e-7}] [expr {$move <= [dict get $bounds $name] * $distance}]
                }
            }
            set observed [tcl::mathfunc::max {*}[lrange $ratios 0 [llength $sides]-1]]
            puts "response: $name bound [dict get $bounds $name] against [format %.4f $observed] seen at 1e-3"
            lappend result [expr {[dict get $bounds $name] <= 1.2 * $observed}]
            lsort -unique $result
        } -result 1
    }

    # Give the general path's response, each input term's own terms and
    # the network's, as segment and leaf give it outside the usual case
    proc general {input r1 c1 r2 c2} {
        set pairs [::jetra::response::input $input test]
        if {$r2 == 0.0} {
            lassign [::jetra::response::parts $pairs [list [expr {$r1 * $c1}]] 0.0 test] owns merged
            return [::jetra::response::join_terms $owns $merged 1.0 1]
        }
        lassign [::jetra::response::network $r1 $c1 $r2 $c2] poles zero halve
        lassign [::jetra::response::parts $pairs $poles $zero test] owns merged
        return [::jetra::response::join_terms $owns $merged 1.0 $halve]
    }

    test response-usual {the usual case's response, written out, equals the general path term for term within 1e-14, for segments and leaves, and gives way to it where a pole lies within the closeness of another} -body {
        set misses {}
        set usual_inputs {{{0.5 20e-12 0} {0.5 20e-12 0}} {{1.02 3.4e-9 0} {-0.02 7.3e-11 0}} {{0.7 5e-12 0} {0.3 1e-13 0}}}
        set usual_networks {{50.0 3e-15 40.0 20e-15} {500.0 30e-15 4.0 2e-15} {1000.0 1e-15 0.0 0.0} {20.0 40e-15 0.0 0.0}}
        foreach usual_input $usual_inputs {
            foreach usual_network $usual_networks {
                lassign $usual_network r1 c1 r2 c2
                set usual [::jetra::response::usual $usual_input $r1 $c1 $r2 $c2]
                set other [general $usual_input $r1 $c1 $r2 $c2]
                if {[llength $usual] != [llength $other]} {
                    lappend misses [list $usual_input $usual_network [llength $usual] [llength $other]]
                    continue
                }
                foreach one $usual two $other {
                    foreach a $one b $two {
                        if {abs($a - $b) > 1e-14 * max(abs($a), abs($b))} {
                            lappend misses [list $usual_input $usual_network $one $two]
                        }
                    }
                }
            }
        }

        # Put the input's time constant on the leaf's pole
        lappend misses [::jetra::response::usual {{0.5 20e-12 0} {0.5 20e-12 0}} 1000.0 20e-15 0.0 0.0]
        set misses
    } -result {{}}

    test response-limit-edge {just inside the closeness the pair is a limit, just outside it the exact formula, and the two agree within 1e-9} -body {
        set times [point_times tau1]
        set found {}
        foreach share {0.99998e-5 1.00002e-5} {
            lassign [point tau1 $share] input r1 c1 r2 c2
            set waveform [::jetra::response::segment $input $r1 $c1 $r2 $c2 edge]
            lappend found [expr {[lsearch -index 2 $waveform 1] >= 0}]
            lappend values [values $waveform $times]
        }
        set gap [largest {*}$values]
        puts "response: across the closeness the response moves by [format %.2e $gap]"
        list {*}$found [expr {$gap <= 1e-9}]
    } -result {1 0 1}

    # The tap's network poles are those of the segment with Rd + R1 in front
    test response-limit-tap {at the driver pin an input time constant just inside and just outside the closeness of a network pole gives responses within 1e-9} -body {
        set model {r1 150.0 c1 9e-15 r2 800.0 c2 16e-15}
        lassign [::jetra::response::network 3150.0 9e-15 800.0 16e-15] poles
        set times [spaced [expr {5.0 * [lindex $poles 0]}] 20]
        set found {}
        set values {}
        foreach pole $poles {
            foreach share {-0.99998e-5 -1.00002e-5} {
                set b [expr {$pole * (1.0 + $share)}]
                set waveform [::jetra::response::tap [list [list 0.6 $b 0] {0.4 0 0}] 3000.0 $model tap]
                lappend found [expr {[lsearch -index 2 $waveform 1] >= 0}] [expr {abs([::jetra::response::final $waveform] - 1.0) <= 1e-9}]
                lappend values [values $waveform $times]
            }
        }
        set gaps [list [largest {*}[lrange $values 0 1]] [largest {*}[lrange $values 2 3]]]
        puts "response: across the closeness the tap moves by [format %.2e [lindex $gaps 0]] and [format %.2e [lindex $gaps 1]]"
        list {*}$found [expr {[tcl::mathfunc::max {*}$gaps] <= 1e-9}]
    } -result {1 1 0 1 1 1 0 1 1}

    # With R1 C1 = R2 C2 = 100 ps and C2 = 1e-11 C1 the network poles lie
    # within about 3e-6 of each other, so they meet as a pair
    test response-limit-network {two network poles within the closeness meet as a pair and agree with the integration within 1e-7} -body {
        set input {{0.5 20e-12 0} {0.5 20e-12 0}}
        set parameters [list 1000.0 1e-13 1e14 1e-24]
        set waveform [::jetra::response::segment $input {*}$parameters pair]
        set times [spaced 500e-12 20]
        set gap [largest [values $waveform $times] [reference $input {*}$parameters 500e-12]]
        set worst_integration [expr {max($worst_integration, $gap)}]
        puts "response: network pair [format %.2e $gap] from the integration"
        list [expr {[lsearch -index 2 $waveform 1] >= 0}] [expr {$gap <= 1e-7}]
    } -result {1 1}

    test response-limit-coincide {an input time constant on both meeting network poles fails with the place named} -body {
        ::jetra::response::segment {{0.5 1e-10 0} {0.5 1e-10 0}} 1000.0 1e-13 1e14 1e-24 $where
    } -returnCodes error -match glob -result {test net, node n1: the time constants * coincide *}

    puts "response: ngspice"

    # Run a deck of R and C elements driven by 1 - exp(-t/tr) in a fresh
    # folder and give the probe's samples as {times values}. With an EXP
    # delay of zero, ngspice started the source one time step late in these
    # runs, so the source starts at 10 ps and the times are moved back.
    proc spice {name elements probe tr last} {
        variable folder
        if {[auto_execok ngspice] eq ""} {
            error "ngspice is not on the PATH"
        }
        set run [file join $folder $name]
        file delete -force $run
        file mkdir $run
        set delay 10e-12
        set step [expr {$last / 20000.0}]
        set deck [list "* Response test $name" \
            "vsource in 0 exp(0 1 $delay $tr 1 1)" {*}$elements \
            ".option reltol=1e-6" \
            ".tran $step [expr {$last + $delay}] 0 $step" \
            ".control" "set wr_singlescale" "set wr_vecnames" "run" "wrdata samples.data v($probe)" "quit" ".endc" ".end"]
        set channel [open [file join $run deck.sp] w]
        puts $channel [join $deck \n]
        close $channel
        set channel [open [file join $run .spiceinit] w]
        puts $channel "set num_threads=1"
        close $channel
        set here [pwd]
        cd $run
        try {
            exec ngspice -b deck.sp >& deck.log
        } finally {
            cd $here
        }
        set channel [open [file join $run deck.log]]
        set log [read $channel]
        close $channel
        if {[regexp -nocase -line $::char::measure::errors $log line] || [regexp $::char::measure::aborted $log line]} {
            error "$name: ngspice says '$line'"
        }
        set channel [open [file join $run samples.data]]
        set lines [split [string trim [read $channel]] \n]
        close $channel
        if {[lrange [lindex $lines 0] 0 end] ne [list time v($probe)]} {
            error "$name: the samples begin with '[lindex $lines 0]'"
        }
        set times {}
        set values {}
        foreach line [lrange $lines 1 end] {
            if {[llength $line] != 2 || ![string is double -strict [lindex $line 0]] || ![string is double -strict [lindex $line 1]]} {
                error "$name: the samples hold the line '$line'"
            }
            if {[lindex $line 0] >= $delay} {
                lappend times [expr {[lindex $line 0] - $delay}]
                lappend values [lindex $line 1]
            } elseif {[lindex $line 1] != 0.0} {
                error "$name: the samples leave zero before the source starts, at '$line'"
            }
        }

        # Start at rest where the source starts
        if {[lindex $times 0] > 0.0} {
            set times [linsert $times 0 0.0]
            set values [linsert $values 0 0.0]
        }
        if {[llength $times] < 1000 || abs([lindex $times end] - $last) > 1e-6 * $last} {
            error "$name: the samples end at [lindex $times end] s after [llength $times] points"
        }
        return [list $times $values]
    }

    # Give a sampled waveform's value at t, by straight lines
    proc sampled {times values t} {
        set low 0
        set high [expr {[llength $times] - 1}]
        while {$high - $low > 1} {
            set middle [expr {($low + $high) / 2}]
            if {[lindex $times $middle] <= $t} {
                set low $middle
            } else {
                set high $middle
            }
        }
        set t0 [lindex $times $low]
        set t1 [lindex $times $high]
        set v0 [lindex $values $low]
        return [expr {$v0 + ([lindex $values $high] - $v0) * ($t - $t0) / ($t1 - $t0)}]
    }

    # Give the first time a sampled waveform crosses level, by straight lines
    proc sampled_crossing {times values level} {
        set last_time ""
        foreach time $times value $values {
            if {$last_time ne "" && $last_value < $level && $value >= $level} {
                return [expr {$last_time + ($level - $last_value) * ($time - $last_time) / ($value - $last_value)}]
            }
            set last_time $time
            set last_value $value
        }
        error "the samples never cross $level"
    }

    # Set the networks: name, tr, elements, probe and the response
    variable circuits [list \
        two_segment 30e-12 {{r1 in x 600} {c1 x 0 12f} {r2 x far 900} {c2 far 0 20f}} x \
            {segment {{0.5 30e-12 0} {0.5 30e-12 0}} 600.0 12e-15 900.0 20e-15 two_segment} \
        leaf 25e-12 {{r1 in x 1500} {c1 x 0 8f}} x \
            {leaf {{0.5 25e-12 0} {0.5 25e-12 0}} 1500.0 8e-15 leaf} \
        zero 20e-12 {{r1 in x 400} {r2 x far 1100} {c2 far 0 18f}} x \
            {segment {{0.5 20e-12 0} {0.5 20e-12 0}} 400.0 0.0 1100.0 18e-15 zero} \
        pin_pi 30e-12 {{rd in pin 3000} {cnear pin 0 6f} {r pin far 700} {cfar far 0 14f}} pin \
            {segment {{0.5 30e-12 0} {0.5 30e-12 0}} 3000.0 6e-15 700.0 14e-15 pin_pi} \
        pin_tap 30e-12 {{rd in pin 3000} {r1 pin near 150} {c1 near 0 9f} {r2 near far 800} {c2 far 0 16f}} pin \
            {tap {{0.5 30e-12 0} {0.5 30e-12 0}} 3000.0 {r1 150.0 c1 9e-15 r2 800.0 c2 16e-15} pin_tap}]

    variable worst_crossing 0.0
    variable worst_sample 0.0
    foreach {name tr elements probe call} $circuits {
        test response-ngspice-$name "the $name response matches ngspice at the 10%, 50% and 90% crossings within 0.5% and at 20 times within 0.5% of the swing" -body {
            set waveform [::jetra::response::[lindex $call 0] {*}[lrange $call 1 end]]
            set crossings [lmap level {0.1 0.5 0.9} {crossing $waveform $level}]
            set last [expr {3.0 * [lindex $crossings 2]}]
            lassign [spice $name $elements $probe $tr $last] times values
            set result {}
            set errors {}
            foreach level {0.1 0.5 0.9} mine $crossings {
                set error [expr {abs($mine / [sampled_crossing $times $values $level] - 1.0)}]
                lappend errors [format %.2e%% [expr {100.0 * $error}]]
                set worst_crossing [expr {max($worst_crossing, $error)}]
                lappend result [expr {$error <= 0.005}]
            }
            set gap 0.0
            foreach t [spaced [expr {1.5 * [lindex $crossings 2]}] 20] {
                set gap [expr {max($gap, abs([::jetra::response::value $waveform $t] - [sampled $times $values $t]))}]
            }
            set worst_sample [expr {max($worst_sample, $gap)}]
            puts "response: $name against ngspice, crossings off by $errors, samples by [format %.2e $gap] of the swing"
            lsort -unique [lappend result [expr {$gap <= 0.005}]]
        } -result 1
    }

    puts "response: hand values"

    # R1 1 kohm, C1 2 fF, R2 2 kohm, C2 1 fF, in ps, kohm and fF. The nodal
    # equations give v1' = -0.75 v1 + 0.25 v2 + 0.5 vin and
    # v2' = 0.5 v1 - 0.5 v2. The matrix has trace -1.25 and determinant
    # 0.25, so its eigenvalues are -0.25 and -1, the poles 4 ps and 1 ps,
    # and each free mode has v2 = 0.5 / (0.5 - 1/tau) v1, 2 v1 for 4 ps
    # and -v1 for 1 ps.
    # The input 0.4 (1 - exp(-t/3ps)): the forced part at -1/3 solves
    # (-I/3 - A) X = 0.5 (-0.4, 0), with determinant -1/18, so X1 = 0.6 and
    # X2 = 3 X1 = 1.8. With v = 0.4 + 0.6 e3 + B e4 + G e1 at rest,
    # B + G = -1 and 2 B - G = -2.2, so B = -16/15 and G = 1/15.
    # The input 0.6, a step: v = 0.6 + B e4 + G e1 with B + G = -0.6 and
    # 2 B - G = -0.6, so B = -0.4 and G = -0.2, and there is no jump.
    # Together: {-0.6 3ps} {0 step} {16/15 + 0.4 = 22/15 4ps}
    # {-1/15 + 0.2 = 2/15 1ps}, which sum to 1.
    test response-hand-segment {a two-segment response matches the coefficients and time constants worked from the nodal equations within 1e-12} -body {
        set waveform [::jetra::response::segment {{0.4 3e-12 0} {0.6 0 0}} 1000.0 2e-15 2000.0 1e-15 hand]
        set expected [list {-0.6 3e-12 0} {0.0 0.0 0} [list [expr {22.0 / 15.0}] 4e-12 0] [list [expr {2.0 / 15.0}] 1e-12 0]]
        set result {}
        foreach term $waveform hand $expected {
            foreach value $term wanted $hand {
                lappend result [expr {abs($value - $wanted) <= 1e-12 * abs($wanted)}]
            }
        }
        lsort -unique $result
    } -result 1

    # The C1 = 0 step response is 1 - R1 / (R1 + R2) exp(-t / (R1 + R2) C2),
    # which jumps to R2 / (R1 + R2) at t = 0
    test response-order {the terms are the input's own in input order, then the network poles slower first, whether R1 C1 or R2 C2 is the larger} -body {
        lmap parameters {{1000.0 30e-15 500.0 10e-15} {500.0 10e-15 1000.0 30e-15}} {
            set waveform [::jetra::response::segment {{0.3 7e-12 0} {0.7 0 0}} {*}$parameters order]
            list [lindex $waveform 0 1] [lindex $waveform 1 1] [expr {[lindex $waveform 2 1] > [lindex $waveform 3 1]}]
        }
    } -result {{7e-12 0.0 1} {7e-12 0.0 1}}

    test response-hand-leaf {a leaf's final value is 1, its step response is 1 - exp(-t/RC), and the C1 = 0 limit jumps by R2 / (R1 + R2)} -body {
        set leaf [::jetra::response::leaf {{0.3 7e-12 0} {0.7 40e-12 0}} 900.0 11e-15 hand]
        set step [::jetra::response::leaf {{0.5 0 0} {0.5 0 0}} 1000.0 5e-15 hand]
        set jump [::jetra::response::segment {{0.5 0 0} {0.5 0 0}} 400.0 0.0 1100.0 18e-15 hand]
        set result [list [expr {abs([::jetra::response::final $leaf] - 1.0) <= 1e-15}] \
            [expr {abs([::jetra::response::value $step 5e-12] - (1.0 - exp(-1.0))) <= 1e-15}]]
        foreach t {1e-21 5e-12 60e-12} {
            lappend result [expr {abs([::jetra::response::value $jump $t] - (1.0 - 400.0 / 1500.0 * exp(-$t / 27e-12))) <= 1e-15}]
        }
        list {*}$result [::jetra::response::value $jump 0.0] [llength $leaf] [llength $jump]
    } -result {1 1 1 1 1 0.0 4 4}

    test response-hand-slope {the slope equals the central difference of the value, for power-0, power-1 and step terms} -body {
        set waveforms [list \
            [::jetra::response::segment {{0.5 30e-12 0} {0.5 30e-12 0}} 600.0 12e-15 900.0 20e-15 slope] \
            [::jetra::response::leaf {{0.5 15e-12 0} {0.5 15e-12 0}} 1000.0 15e-15 slope] \
            [::jetra::response::tap {{0.5 0 0} {0.5 0 0}} 3000.0 {r1 150.0 c1 9e-15 r2 800.0 c2 16e-15} slope]]
        set result {}
        foreach waveform $waveforms {
            foreach t {1e-12 10e-12 40e-12 120e-12} {
                set h [expr {1e-4 * $t}]
                set difference [expr {([::jetra::response::value $waveform [expr {$t + $h}]]
                    - [::jetra::response::value $waveform [expr {$t - $h}]]) / (2.0 * $h)}]
                set slope [::jetra::response::slope $waveform $t]
                lappend result [expr {abs($slope - $difference) <= 1e-6 * abs($slope)}]
            }
        }
        lsort -unique $result
    } -result 1

    puts "response: garbled inputs"

    variable source {{0.5 20e-12 0} {0.5 20e-12 0}}
    foreach {name call message} {
        r1-zero {segment $source 0 1e-15 100 1e-15 $where} {R1 is 0 ohm, not above zero}
        r1-negative {segment $source -100 1e-15 100 1e-15 $where} {R1 is -100 ohm, not above zero}
        c1-negative {segment $source 100 -1e-18 100 1e-15 $where} {C1 is -1e-18 F, below zero}
        c2-zero {segment $source 100 1e-15 100 0 $where} {C2 is 0 F, not above zero}
        leaf-zero {leaf $source 100 0 $where} {C1 is 0 F, not above zero}
        rd-zero {tap $source 0 {r1 100 c1 1e-15 r2 100 c2 1e-15} $where} {Rd is 0 ohm, not above zero}
        sum-high {segment {{0.6 20e-12 0} {0.5 20e-12 0}} 100 1e-15 100 1e-15 $where} {the input coefficients sum to 1.1, not 1}
        sum-past {segment {{0.500002 20e-12 0} {0.5 20e-12 0}} 100 1e-15 100 1e-15 $where} {the input coefficients sum to 1.000002, not 1}
        tau-negative {segment {{0.5 -1e-12 0} {0.5 20e-12 0}} 100 1e-15 100 1e-15 $where} {the input term * has the time constant '-1e-12'}
        tau-text {leaf {{0.5 fast 0} {0.5 20e-12 0}} 100 1e-15 $where} {the input term * has the time constant 'fast'}
        coefficient-text {segment {{half 20e-12 0} {0.5 20e-12 0}} 100 1e-15 100 1e-15 $where} {the input term * has the coefficient 'half'}
        power-one {segment {{0.5 20e-12 1} {0.5 20e-12 0}} 100 1e-15 100 1e-15 $where} {the input term * has the power '1', not 0}
        model-c2 {tap $source 3000 {r1 100 c1 1e-15 r2 100} $where} {the two-segment model has no c2}
        model-failed {tap $source 3000 {failed {R1 -1 ohm}} $where} {the two-segment model failed: R1 -1 ohm}
    } {
        test response-garbled-$name "a garbled input fails with the place named: $name" -body "::jetra::response::$call" \
            -returnCodes error -match glob -result "$where: $message"
    }

    test response-sum-edge {an input summing to 1 + 5e-7 passes and one at 1 + 2e-6 fails, in either term} -body {
        list [catch {::jetra::response::segment {{0.5000005 20e-12 0} {0.5 20e-12 0}} 100 1e-15 100 1e-15 $where}] \
            [catch {::jetra::response::segment {{0.5 20e-12 0} {0.5000005 0 0}} 100 1e-15 100 1e-15 $where}] \
            [catch {::jetra::response::leaf {{0.5 20e-12 0} {0.500002 20e-12 0}} 100 1e-15 $where}] \
            [catch {::jetra::response::leaf {{0.499998 20e-12 0} {0.5 20e-12 0}} 100 1e-15 $where}]
    } -result {0 0 1 1}

    test response-zero-edges {C1 = 0 and a zero input time constant pass where any value below zero fails} -body {
        list [catch {::jetra::response::segment {{0.5 0 0} {0.5 0 0}} 100 0 100 1e-15 $where}] \
            [catch {::jetra::response::segment {{0.5 0 0} {0.5 0 0}} 100 -1e-30 100 1e-15 $where}] \
            [catch {::jetra::response::leaf {{0.5 0 0} {0.5 -1e-30 0}} 100 1e-15 $where}]
    } -result {0 1 1}

    puts "response: against the integration at most [format %.2e $worst_integration] of the swing,\
        against ngspice at most [format %.2e%% [expr {100.0 * $worst_crossing}]] at a crossing and [format %.2e $worst_sample] of the swing at a sample"
}

namespace delete ::test::response
