# 10-90 and 20-80 slews against a waveform read point by point

namespace eval ::test::waveform {
    namespace import ::tcltest::test
    variable folder [file join $::root build test waveform]
    file delete -force $folder
    file mkdir $folder
    variable header [::char::header::read [file join $::env(PDK_ROOT) [::char::setting kit_lib]]]
    variable library [file join $::root build lib [::char::setting library].lib]

    # Give the first time at which a sampled waveform crosses level in the
    # direction of edge, by straight lines between samples.
    proc crossing {times values level edge} {
        set last_time ""
        set last_value ""
        foreach time $times value $values {
            if {$last_time ne ""} {
                if {$edge eq "rise"} {
                    set crossed [expr {$last_value < $level && $value >= $level}]
                } else {
                    set crossed [expr {$last_value > $level && $value <= $level}]
                }
                if {$crossed} {
                    return [expr {$last_time + ($level - $last_value) * ($time - $last_time) / ($value - $last_value)}]
                }
            }
            set last_time $time
            set last_value $value
        }
        error "the waveform never crosses $level on a $edge"
    }

    # Give the time between two levels crossed in the order of edge
    proc slew {times values low high edge} {
        if {$edge eq "rise"} {
            return [expr {[crossing $times $values $high rise] - [crossing $times $values $low rise]}]
        }
        return [expr {[crossing $times $values $low fall] - [crossing $times $values $high fall]}]
    }

    # Read the columns of a wrdata file written with wr_singlescale and
    # wr_vecnames. Gives a dict from each vector's name to its values.
    proc columns {path} {
        set channel [open $path r]
        set lines [split [string trim [read $channel]] \n]
        close $channel
        set names [lindex $lines 0]
        if {[lindex $names 0] ne "time"} {
            error "$path begins with '[lindex $lines 0]', not a time column"
        }
        set found [dict create]
        foreach line [lrange $lines 1 end] {
            if {[llength $line] != [llength $names]} {
                error "$path has the line '$line' for the columns $names"
            }
            foreach name $names value $line {
                if {![string is double -strict $value]} {
                    error "$path holds '$value' under $name"
                }
                dict lappend found $name $value
            }
        }
        if {[dict size $found] == 0} {
            error "$path holds no samples"
        }
        return $found
    }

    test waveform-crossing-rise {a rising ramp crosses each level where a straight line says, and a level it never reaches fails} -body {
        set times {0 1 2 3}
        set values {0 0.5 1.5 1.8}
        list [crossing $times $values 0.9 rise] [format %.6g [slew $times $values 0.18 1.62 rise]] \
            [catch {crossing $times $values 1.81 rise}]
    } -result {1.4 2.04 1}

    test waveform-crossing-fall {a falling edge is read from the high level to the low one, and a rise is not taken for it} -body {
        set times {0 1 2 3 4}
        set values {1.8 1.9 1.0 0.2 0.0}
        list [crossing $times $values 1.45 fall] [format %.6g [slew $times $values 0.6 1.45 fall]] \
            [format %.4f [crossing $times $values 1.85 fall]] [catch {crossing {0 1 2} {0 1 2} 1.5 fall}]
    } -result {1.5 1 1.0556 1}

    test waveform-columns-garbled {a wrdata file with a short line fails} -body {
        set path [file join $folder short.data]
        set channel [open $path w]
        puts $channel " time v(y) v(a)\n 0 1.8 0\n 1e-12 1.7"
        close $channel
        columns $path
    } -returnCodes error -match glob -result {*has the line*}

    # Run one point of a chain again with the deck lines of the run that
    # filled the built tables, and keep its output and input waveforms.
    proc waveforms {chain slew load ohms context name} {
        variable folder
        set lines [::char::lines $chain $slew $load $ohms [::char::setting step_divisor] $context]
        set data [file join $folder $name.data]
        set points [list "set wr_singlescale" "set wr_vecnames" {*}[lrange $lines 0 end-1] \
            "wrdata $data v([string tolower [dict get $chain output]]) v([string tolower [dict get $chain pin]])" \
            [lindex $lines end]]
        set run [file join $folder $name]
        file mkdir $run
        set channel [open [file join $run deck.sp] w]
        puts -nonewline $channel [string map [list @NETLIST@ [dict get $chain netlist] @POINTS@ [join $points \n]] [dict get $chain template]]
        close $channel
        set channel [open [file join $run .spiceinit] w]
        puts -nonewline $channel [dict get $context spiceinit]
        close $channel
        set status [::char::run::batch [list [dict create folder $run deck deck.sp name $name]] 1]
        if {[dict get $status $name] != 0} {
            error "ngspice exited with status [dict get $status $name] in $run"
        }
        return [columns $data]
    }

    # Compare the inverter's tables at the centre point of the first grid,
    # which both edges' tables hold, with the waveforms of that point. The
    # drive resistances come from the cached search, so the deck lines are
    # those of the run, and the test checks that the cache holds them.
    test waveform-slews {the side table's 10-90 and the Liberty's 20-80 slews of both edges match the waveforms within 0.5%} -body {
        set cell sky130_fd_sc_hd__inv_1
        set context [::char::context $header [dict create workers 2 cached_only 1]]
        set chains [::char::chains $cell [dict get $::char::cells $cell] $header $context]
        lassign [::char::search $chains $header $context] maximum ohms
        set channel [open $library r]
        set tables [::char::liberty::tables [read $channel]]
        close $channel
        set side [dict get [::jetra::side::read [::char::side::path $library]] cells]
        set limit [::char::header::number $header default_max_transition]
        set slew [lindex [::char::grid::geometric [::char::setting first_slew] $limit [::char::setting points]] 3]
        set load [lindex [::char::grid::geometric [::char::setting first_load] $maximum [::char::setting points]] 3]
        set vdd [::char::header::number $header nom_voltage]
        set seconds [::char::header::seconds $header]

        set found {}
        set result {}
        foreach chain $chains {
            set edge [dict get $chain out_edge]
            set key [::char::key $chain $slew $load [dict get $ohms [dict get $chain name]] $context]
            if {[::char::cache::get [dict get $context cache] $key] eq ""} {
                error "the point $slew, $load of $edge has other deck lines than the run"
            }
            set liberty [dict get $tables $cell Y A ${edge}_transition]
            set ten [dict get $side $cell Y A ${edge}_transition]
            set i [lsearch -exact -real [dict get $liberty index_1] $slew]
            set j [lsearch -exact -real [dict get $liberty index_2] $load]
            if {$i < 0 || $j < 0 || [dict get $ten index_1] ne [dict get $liberty index_1] || [dict get $ten index_2] ne [dict get $liberty index_2]} {
                error "the tables of $edge do not hold the point $slew, $load with the same indexes"
            }
            set waves [waveforms $chain $slew $load [dict get $ohms [dict get $chain name]] $context $edge]
            set output [dict get $waves v(y)]
            set times [dict get $waves time]
            set wide [slew $times $output [expr {0.1 * $vdd}] [expr {0.9 * $vdd}] $edge]
            set narrow [slew $times $output [expr {0.2 * $vdd}] [expr {0.8 * $vdd}] $edge]
            set table_wide [expr {[lindex [dict get $ten values] $i $j] * $seconds}]
            set table_narrow [expr {[lindex [dict get $liberty values] $i $j] * $seconds}]
            puts "waveform: $cell $edge at $slew ns, $load pF: 10-90 [format %.4g $wide] s against [format %.4g $table_wide] s, 20-80 [format %.4g $narrow] s against [format %.4g $table_narrow] s"
            dict set found $edge [list $wide $narrow]
            lappend result $edge [expr {abs($table_wide / $wide - 1) <= 0.005}] [expr {abs($table_narrow / $narrow - 1) <= 0.005}]
        }

        # Require a point where a swapped threshold or edge moves the slews by far more than 0.5%
        lassign [dict get $found rise] rise_wide rise_narrow
        lassign [dict get $found fall] fall_wide fall_narrow
        lappend result [expr {min($rise_wide / $rise_narrow, $fall_wide / $fall_narrow) > 1.2}] \
            [expr {abs($rise_wide / $fall_wide - 1) > 0.05 && abs($rise_narrow / $fall_narrow - 1) > 0.05}]
    } -result {rise 1 1 fall 1 1 1 1}
}
