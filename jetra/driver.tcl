# Driver model from the tables

namespace eval ::jetra::driver {
    variable steps 20
    variable searches 100
    variable tolerance 1e-6
    variable snap 1e-3
    variable spread 2.0
    variable rule tail
    variable model two_segment
    variable refused {
        sky130_fd_sc_hd__inv_8 {worst met1 sink 5.52% of max(|ngspice|, 40 ps) in the CI sample's playback, tail rule and two-segment model}
    }
    variable rules {slew {transition 4.0} tail {tail 5.0}}
    variable windows {slew_20_80 {0.2 0.8} slew_10_90 {0.1 0.9}}
}

################################################################
# Waveforms

# Give the integral of a waveform from 0 to t. Below x = 1e-3 the power-0
# term takes its series, since t - tau (1 - exp(-t/tau)) cancels to rounding.
proc ::jetra::driver::integral {waveform t} {
    if {$t <= 0.0} {
        return 0.0
    }
    set sum 0.0
    foreach term $waveform {
        lassign $term a tau power
        if {$tau == 0.0} {
            if {$power != 0} {
                error "the waveform term '$term' has a power $power with no time constant"
            }
            set sum [expr {$sum + $a * $t}]
            continue
        }
        set x [expr {$t / $tau}]
        if {$power == 0} {
            if {$x < 1e-3} {
                set part [expr {$x * $x * (0.5 - $x * (1.0 / 6.0 - $x / 24.0))}]
            } else {
                set part [expr {$x - 1.0 + exp(-$x)}]
            }
            set sum [expr {$sum + $a * $tau * $part}]
        } elseif {$power == 1} {
            set sum [expr {$sum + $a * $tau * (1.0 - exp(-$x) * (1.0 + $x))}]
        } else {
            error "the waveform term '$term' has the power '$power', not 0 or 1"
        }
    }
    return $sum
}

# Give the time at which a rising waveform first reaches a level. The
# waveform must not fall, as the response of an RC load to a rising source
# does not. The crossing is bracketed by doubling from its slowest time
# constant, then found by Newton steps kept inside the bracket.
proc ::jetra::driver::cross {waveform level where} {
    variable searches
    set scale 0.0
    foreach term $waveform {
        set scale [expr {max($scale, [lindex $term 1])}]
    }
    if {$scale == 0.0} {
        if {[::jetra::response::final $waveform] >= $level} {
            return 0.0
        }
        error "$where: the waveform never reaches $level"
    }

    # Bracket
    set low 0.0
    set high $scale
    set count 0
    while {[::jetra::response::value $waveform $high] < $level} {
        set low $high
        set high [expr {2.0 * $high}]
        if {[incr count] > $searches} {
            error "$where: the waveform does not reach $level within [format %.3g $high] s"
        }
    }

    # Newton inside the bracket
    set t [expr {0.5 * ($low + $high)}]
    for {set count 0} {$count < $searches} {incr count} {
        set difference [expr {[::jetra::response::value $waveform $t] - $level}]
        if {$difference < 0.0} {
            set low $t
        } else {
            set high $t
        }
        set slope [::jetra::response::slope $waveform $t]
        set next [expr {0.5 * ($low + $high)}]
        if {$slope > 0.0} {
            set newton [expr {$t - $difference / $slope}]
            if {$newton > $low && $newton < $high} {
                set next $newton
            }
        }
        if {abs($next - $t) <= 1e-14 * $high || $high - $low <= 1e-14 * $high} {
            return $next
        }
        set t $next
    }
    error "$where: the crossing of $level did not settle in $searches steps"
}

################################################################
# Tables

# Give a table's value at a slew and load, and add each axis that the
# query left to the caller's list of extrapolations
proc ::jetra::driver::table {tables key slew load outsideName where} {
    upvar 1 $outsideName outside
    set found [::jetra::table::lookup [::jetra::table::table $tables $key $where] $slew $load "$where, [lrange $key 3 end]"]
    foreach side [dict get $found outside] {
        set entry [list [lrange $key 3 end] {*}$side]
        if {$entry ni $outside} {
            lappend outside $entry
        }
    }
    return [dict get $found value]
}

# Give the loads of the arc's delay and transition tables, in order
proc ::jetra::driver::grid {tables arc edge where} {
    set loads {}
    foreach quantity {delay transition} {
        set table [::jetra::table::table $tables [list {*}$arc $edge $quantity] $where]
        lappend loads {*}[dict get $table index_2]
    }
    return [lsort -real -unique $loads]
}

# Give the driver's resistance Rd in ohms at one edge, input slew and load,
# by a rule: slew takes the slope of the 20-80 transition table against
# load over ln 4, and tail the slope of the tail table (50% to 90%) over
# ln 5, which is what an RC output spends on each. The slope is taken from
# load / spread to load * spread, kept inside the table's loads, so that it
# spans more than one grid interval and moves continuously with the load.
proc ::jetra::driver::resistance {tables arc edge slew load rule where {outsideName ""}} {
    variable rules
    variable spread
    if {$outsideName ne ""} {
        upvar 1 $outsideName outside
    } else {
        set outside {}
    }
    if {![dict exists $rules $rule]} {
        error "$where: the resistance rule '$rule' is not one of [join [dict keys $rules] {, }]"
    }
    lassign [dict get $rules $rule] quantity ratio
    set key [list {*}$arc $edge $quantity]
    set loads [dict get [::jetra::table::table $tables $key $where] index_2]
    set first [lindex $loads 0]
    set last [lindex $loads end]
    set low [expr {max($first, min($load / $spread, $last / ($spread * $spread)))}]
    set high [expr {min($last, max($load * $spread, $first * $spread * $spread))}]
    set rise [expr {[table $tables $key $slew $high outside $where] - [table $tables $key $slew $low outside $where]}]
    set ohms [expr {$rise / ($high - $low) / log($ratio)}]
    if {!($ohms > 0.0)} {
        error "$where: the $quantity table does not rise with load between [format %.4g $low] F and [format %.4g $high] F at the slew [format %.4g $slew] s"
    }
    return $ohms
}

################################################################
# Source fit

# Give the source 1 - exp(-t/tr) as a waveform
proc ::jetra::driver::waveform {tr} {
    return [list [list 0.5 $tr 0] [list 0.5 $tr 0]]
}

# Give the 20-80 slew and the 50% time of the source behind rd into a
# plain capacitor
proc ::jetra::driver::lumped {rd tr capacitance where} {
    set response [::jetra::response::leaf [waveform $tr] $rd $capacitance $where]
    return [list [expr {[cross $response 0.8 $where] - [cross $response 0.2 $where]}] [cross $response 0.5 $where]]
}

# Fit the source to a table's delay and 20-80 slew at a plain capacitor
# behind rd: tr gives the slew and t0 the delay. Gives a dict of tr, t0 and
# clipped, which is 1 where the table's slew is below what rd alone gives,
# so that tr is zero and only the delay is met.
proc ::jetra::driver::exponential {rd capacitance delay slew where} {
    variable searches
    set floor [expr {$rd * $capacitance * log(4.0)}]
    if {$slew <= $floor} {
        lassign [lumped $rd 0.0 $capacitance $where] - middle
        return [dict create tr 0.0 t0 [expr {$delay - $middle}] clipped 1]
    }

    # Regula falsi on tr between zero and slew / ln 4, the tr that the
    # source alone would need
    set low 0.0
    set low_error [expr {$floor - $slew}]
    set high [expr {$slew / log(4.0)}]
    set high_error [expr {[lindex [lumped $rd $high $capacitance $where] 0] - $slew}]
    set side 0
    for {set count 0} {$count < $searches} {incr count} {
        set tr [expr {$high - $high_error * ($high - $low) / ($high_error - $low_error)}]
        lassign [lumped $rd $tr $capacitance $where] found middle
        set error [expr {$found - $slew}]
        if {abs($error) <= 1e-10 * $slew || $high - $low <= 1e-12 * $high} {
            return [dict create tr $tr t0 [expr {$delay - $middle}] clipped 0]
        }

        # Halve the kept end's error where the same end is kept twice
        if {$error < 0.0} {
            set low $tr
            set low_error $error
            if {$side == -1} {
                set high_error [expr {$high_error / 2.0}]
            }
            set side -1
        } else {
            set high $tr
            set high_error $error
            if {$side == 1} {
                set low_error [expr {$low_error / 2.0}]
            }
            set side 1
        }
    }
    error "$where: the source's tr did not settle in $searches steps"
}

################################################################
# Effective capacitances

# Give the charge that the pin's load draws through rd up to time t
proc ::jetra::driver::charge {rd source pin t} {
    return [expr {([integral $source $t] - [integral $pin $t]) / $rd}]
}

# Give the effective capacitances of a pin's load, driven by the source of
# tr behind rd: ceff_delay, the charge up to the pin's 50% crossing over
# half the swing, and for each slew window the charge between its two
# crossings over its share of the swing. Each is the capacitor itself on a
# plain capacitor. Also gives the pin's waveform, its 50% time, the model
# used and why the pi model stood in, if it did.
proc ::jetra::driver::effective {rd tr moments model where} {
    variable windows
    set source [waveform $tr]
    set pin [::jetra::edm::pin $source $rd $moments $model $where]
    set response [dict get $pin waveform]
    set middle [cross $response 0.5 $where]
    set result [dict create ceff_delay [expr {[charge $rd $source $response $middle] / 0.5}] \
        t50 $middle waveform $response model [dict get $pin model] reason [dict get $pin reason]]
    dict for {name levels} $windows {
        lassign $levels low high
        set begin [cross $response $low $where]
        set end [cross $response $high $where]
        dict set result ceff_$name [expr {([charge $rd $source $response $end] - [charge $rd $source $response $begin]) / ($high - $low)}]
    }
    return $result
}

################################################################
# Fixed point

# Give the source fitted at load c and the effective capacitances that it
# gives, for the fixed point
proc ::jetra::driver::evaluate {tables arc edge slew moments model rd c where outsideName} {
    upvar 1 $outsideName outside
    set delay [table $tables [list {*}$arc $edge delay] $slew $c outside $where]
    set slew_20_80 [table $tables [list {*}$arc $edge transition] $slew $c outside $where]
    set fitted [exponential $rd $c $delay $slew_20_80 $where]
    return [dict merge $fitted [effective $rd [dict get $fitted tr] $moments $model $where] \
        [dict create load $c delay $delay slew_20_80 $slew_20_80]]
}

# Find the load c at which the source fitted to the tables at c gives an
# effective capacitance of c, with rd held fixed. The load's total bounds
# it from above. Each step takes a secant step where it lands inside the
# bracket, and the fixed-point step otherwise. Once the root is bracketed,
# a grid load inside the bracket is tried first, since the tables bend
# there, and a bracket narrowed to the tolerance around a grid load takes
# that load. Gives the last evaluation with steps and method added.
proc ::jetra::driver::settle {tables arc edge slew moments model rd where outsideName} {
    variable steps
    variable tolerance
    upvar 1 $outsideName outside
    set total [lindex [dict get $moments moments] 0]
    set grid [grid $tables $arc $edge $where]
    set tried {}

    # Start at the total load
    set count 1
    set c $total
    set found [evaluate $tables $arc $edge $slew $moments $model $rd $c $where outside]
    set difference [expr {[dict get $found ceff_delay] - $c}]
    if {abs($difference) <= $tolerance * $c} {
        return [dict merge $found [dict create ceff_delay $c steps $count method fixed_point]]
    }
    if {$difference > 0.0} {
        error "$where: the effective capacitance [format %.6g [dict get $found ceff_delay]] F exceeds the total load [format %.6g $total] F"
    }
    set low 0.0
    set low_difference ""
    set high $c
    set high_difference $difference
    set previous [list $c $difference]
    set next [dict get $found ceff_delay]
    set method fixed_point

    while {1} {
        if {$count >= $steps} {
            error "$where: the effective capacitance did not settle in $steps steps, bracketed by [format %.6g $low] F and [format %.6g $high] F"
        }
        incr count
        set c $next
        if {$c in $grid} {
            lappend tried $c
        }
        set found [evaluate $tables $arc $edge $slew $moments $model $rd $c $where outside]
        set difference [expr {[dict get $found ceff_delay] - $c}]
        if {abs($difference) <= $tolerance * $c} {
            return [snap [dict merge $found [dict create ceff_delay $c steps $count method $method]] \
                $tables $arc $edge $slew $moments $model $rd $grid $where outside]
        }
        if {$difference > 0.0} {
            set low $c
            set low_difference $difference
        } else {
            set high $c
            set high_difference $difference
        }

        # Take a grid load where the bracket has closed on it
        if {$low_difference ne "" && $high - $low <= $tolerance * $high} {
            foreach load $grid {
                if {$load >= $low && $load <= $high} {
                    set found [evaluate $tables $arc $edge $slew $moments $model $rd $load $where outside]
                    return [dict merge $found [dict create ceff_delay $load steps $count method grid]]
                }
            }
            return [dict merge $found [dict create ceff_delay $c steps $count method bracket]]
        }

        # Choose the next load
        set method fixed_point
        set next [dict get $found ceff_delay]
        lassign $previous before before_difference
        if {$difference != $before_difference} {
            set secant [expr {$c - $difference * ($c - $before) / ($difference - $before_difference)}]
            if {$secant > $low && $secant < $high} {
                set next $secant
                set method secant
            }
        }
        if {$low_difference ne ""} {
            set inside {}
            foreach load $grid {
                if {$load > $low && $load < $high && $load ni $tried} {
                    lappend inside $load
                }
            }
            if {[llength $inside] > 0} {
                set next [lindex $inside [expr {[llength $inside] / 2}]]
                set method grid
            } elseif {!($next > $low && $next < $high)} {
                set next [expr {0.5 * ($low + $high)}]
                set method bisection
            }
        } elseif {!($next > $low && $next < $high)} {
            set next [expr {0.5 * ($low + $high)}]
            set method bisection
        }
        set previous [list $c $difference]
    }
}

# Give a settled evaluation, or the grid load beside it where that load
# meets the tolerance too. A root at a grid load, where the tables bend,
# is taken at the load itself rather than at the last secant step.
proc ::jetra::driver::snap {found tables arc edge slew moments model rd grid where outsideName} {
    variable snap
    variable steps
    variable tolerance
    upvar 1 $outsideName outside
    set c [dict get $found ceff_delay]
    if {[dict get $found steps] >= $steps} {
        return $found
    }
    foreach load $grid {
        if {$load != $c && abs($load - $c) <= $snap * $c} {
            set beside [evaluate $tables $arc $edge $slew $moments $model $rd $load $where outside]
            if {abs([dict get $beside ceff_delay] - $load) <= $tolerance * $load} {
                return [dict merge $beside [dict create ceff_delay $load steps [expr {[dict get $found steps] + 1}] method grid]]
            }
        }
    }
    return $found
}

################################################################
# Fit

# Refuse a driving cell whose playback missed its bound. refused maps each
# such cell to its measured figure and the run that gave it.
proc ::jetra::driver::refuse {cell where} {
    variable refused
    if {[dict exists $refused $cell]} {
        error "$where: $cell is refused as a driver, since its driver model missed the playback bound ([dict get $refused $cell])"
    }
}

# Fit the driver of a net at one arc, output edge and input slew. arc is
# {cell pin related}, with pin the output, as the tables are keyed. moments
# is the driver pin's entry of ::jetra::moments::compute, and model pi or
# two_segment. Rd comes from the rule at the total load and is held while
# the effective capacitance settles. The pin's delay is the table's at
# ceff_delay, its 20-80 slew the Liberty's at ceff_slew_20_80 and its 10-90
# slew the side table's at ceff_slew_10_90. Gives a dict of those with rd,
# tr, t0, clipped, the model used and its reason, steps, method, and
# outside, each table and axis that a query left. A refused cell fails.
proc ::jetra::driver::fit {tables arc edge slew moments model rule where} {
    refuse [lindex $arc 0] $where
    return [build $tables $arc $edge $slew $moments $model $rule $where]
}

# Fit the driver model as ::jetra::driver::fit does, for a refused cell too,
# so that the playback can measure it
proc ::jetra::driver::build {tables arc edge slew moments model rule where} {
    if {$edge ni {rise fall}} {
        error "$where: the edge '$edge' is neither rise nor fall"
    }
    if {![string is double -strict $slew] || !($slew > 0.0) || $slew == Inf} {
        error "$where: the input slew '$slew' is not a positive number of seconds"
    }
    if {$model ni {pi two_segment}} {
        error "$where: the driver-pin model '$model' is neither pi nor two_segment"
    }
    set outside {}
    set total [lindex [dict get $moments moments] 0]
    set rd [resistance $tables $arc $edge $slew $total $rule $where outside]
    set found [settle $tables $arc $edge $slew $moments $model $rd $where outside]

    # Slews at their own effective capacitances
    set result [dict create rule $rule rd $rd]
    foreach key {tr t0 clipped ceff_delay ceff_slew_20_80 ceff_slew_10_90 delay model reason steps method} {
        dict set result $key [dict get $found $key]
    }
    dict set result slew_20_80 [table $tables [list {*}$arc $edge transition] $slew [dict get $found ceff_slew_20_80] outside $where]
    dict set result slew_10_90 [table $tables [list {*}$arc $edge slew_10_90] $slew [dict get $found ceff_slew_10_90] outside $where]
    dict set result outside $outside
    return $result
}
