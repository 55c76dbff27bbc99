# Measures of a switching point and their results

namespace eval ::char::measure {
    variable names {delay transition slew_10_90 tail charge}
    variable aborted {simulation\(s\) aborted|Timestep too small}
    variable errors {(?n)^\s*(?:error|fatal)\M.*$}
}

# Give the ngspice lines that measure one point: the delay from the input's
# threshold to the output's, the output slew between the library's slew
# thresholds and between 10% and 90%, the tail from the output's threshold
# to 90% of its swing, and the charge into the input pin. edges is
# {input edge, output edge}, each rise or fall. levels holds the thresholds
# as fractions: input, output, lower and upper.
proc ::char::measure::lines {id input output source edges levels vdd start stop} {
    lassign $edges in_edge out_edge
    lassign $levels in_level out_level lower upper
    set in_volts [volts $in_level $vdd]
    set out_volts [volts $out_level $vdd]
    set in_sense [string toupper $in_edge]=1
    set out_sense [string toupper $out_edge]=1

    # Order the slew thresholds by the output's own edge
    if {$out_edge eq "rise"} {
        set first [list $lower 0.1]
        set second [list $upper 0.9]
    } else {
        set first [list $upper 0.9]
        set second [list $lower 0.1]
    }
    set result [list \
        "meas tran jetra_delay trig v($input) val=$in_volts $in_sense targ v($output) val=$out_volts $out_sense" \
        "meas tran jetra_transition trig v($output) val=[volts [lindex $first 0] $vdd] $out_sense targ v($output) val=[volts [lindex $second 0] $vdd] $out_sense" \
        "meas tran jetra_slew_10_90 trig v($output) val=[volts [lindex $first 1] $vdd] $out_sense targ v($output) val=[volts [lindex $second 1] $vdd] $out_sense" \
        "meas tran jetra_tail trig v($output) val=$out_volts $out_sense targ v($output) val=[volts [lindex $second 1] $vdd] $out_sense" \
        "meas tran jetra_charge integ i($source) from=$start to=$stop" \
        "echo \"jetra point $id delay=\$&jetra_delay transition=\$&jetra_transition slew_10_90=\$&jetra_slew_10_90 tail=\$&jetra_tail charge=\$&jetra_charge\""]
    return $result
}

# Give a level in volts as text
proc ::char::measure::volts {fraction vdd} {
    return [format %.6g [expr {$fraction * $vdd}]]
}

# Read a log of points. Each point's section begins with the line
# "jetra begin ID". Gives a dict from each ID to {status values text}, where
# status is ok, aborted or failed, and text says what failed. An error line
# before the first section fails every point, and one inside a section fails
# its point, even where the result line follows.
proc ::char::measure::parse {log ids} {
    variable names
    variable aborted
    variable errors
    set sections [dict create]
    set preamble ""
    set current ""
    foreach line [split $log \n] {
        if {[regexp {^jetra begin (\S+)\s*$} $line -> id]} {
            set current $id
            dict set sections $id {}
            continue
        }
        if {$current ne ""} {
            dict append sections $current "$line\n"
        } else {
            append preamble "$line\n"
        }
    }

    set results [dict create]
    set before [lindex [regexp -nocase -inline $errors $preamble] 0]
    foreach id $ids {
        if {$before ne ""} {
            dict set results $id [list failed {} "ngspice before the first point: [string trim $before]"]
            continue
        }
        if {![dict exists $sections $id]} {
            dict set results $id [list failed {} "no output for this point"]
            continue
        }
        set text [dict get $sections $id]
        if {[regexp $aborted $text]} {
            dict set results $id [list aborted {} "ngspice aborted the transient"]
            continue
        }
        set error [lindex [regexp -nocase -inline $errors $text] 0]
        set lines {}
        foreach line [split $text \n] {
            if {[string first "jetra point $id " $line] == 0} {
                lappend lines $line
            }
        }
        if {$error ne ""} {
            dict set results $id [list failed {} [string trim $error]]
            continue
        }
        if {[llength $lines] != 1} {
            dict set results $id [list failed {} "[llength $lines] result lines"]
            continue
        }
        set values [dict create]
        set why ""
        foreach name $names {
            if {![regexp "\\m$name=(\\S*)" [lindex $lines 0] -> value]} {
                set why "no $name in '[lindex $lines 0]'"
                break
            }
            if {![string is double -strict $value]} {
                set why "$name is '$value'"
                break
            }
            dict set values $name $value
        }
        if {$why eq ""} {
            dict set results $id [list ok $values ""]
        } else {
            dict set results $id [list failed {} $why]
        }
    }
    return $results
}

# Turn one point's raw values into table entries in seconds and farads:
# delay, transition (divided by the slew derate), slew_10_90, tail and
# capacitance (charge over the swing). ngspice gives a source's current as the current
# into its positive node, so a rising input, which charges the pin, gives a
# negative charge.
proc ::char::measure::entries {values in_edge vdd derate} {
    foreach name {transition slew_10_90 tail} {
        if {[dict get $values $name] <= 0} {
            error "$name is [dict get $values $name], where the output crosses its thresholds out of order"
        }
    }
    set charge [dict get $values charge]
    if {($in_edge eq "rise") != ($charge < 0)} {
        error "the input charge is $charge C, of the wrong sign for a $in_edge input"
    }
    return [dict create \
        delay [dict get $values delay] \
        transition [expr {[dict get $values transition] / $derate}] \
        slew_10_90 [dict get $values slew_10_90] \
        tail [dict get $values tail] \
        capacitance [expr {abs($charge) / $vdd}]]
}
