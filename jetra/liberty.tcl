# Liberty reader

package require sha256

namespace eval ::jetra::liberty {}

# Split Liberty text into tokens: strings, punctuation and words. Comments
# and line continuations are dropped first.
proc ::jetra::liberty::tokens {text} {
    regsub -all {/\*.*?\*/} $text " " text
    regsub -all {\\\n} $text " " text
    return [regexp -all -inline {"[^"]*"|[(){}:;,]|[^\s(){}:;,"]+} $text]
}

# Give a word or a string without its quotes
proc ::jetra::liberty::bare {token} {
    if {[string index $token 0] eq "\""} {
        return [string range $token 1 end-1]
    }
    return $token
}

# Tell whether a token is punctuation
proc ::jetra::liberty::mark {token} {
    return [regexp {^[(){}:;,]$} $token]
}

# Parse Liberty text into a group tree. A group is a dict of type, args,
# attributes (a list of name and value pairs, where a complex attribute's
# value is its argument list) and groups.
proc ::jetra::liberty::parse {text source} {
    set tokens [tokens $text]
    set position 0
    set outer {}
    set groups [statements $tokens position $source outer]
    if {$position != [llength $tokens]} {
        error "$source: unexpected '[lindex $tokens $position]' after the library group"
    }
    if {[llength $groups] != 1 || [dict get [lindex $groups 0] type] ne "library"} {
        error "$source: holds no single library group"
    }
    return [lindex $groups 0]
}

# Read statements up to a closing brace or the end. Gives the groups, and
# adds the attributes to the caller's variable attributesName.
proc ::jetra::liberty::statements {tokens positionName source attributesName} {
    upvar 1 $positionName position
    upvar 1 $attributesName attributes
    set groups {}
    while {$position < [llength $tokens] && [lindex $tokens $position] ne "\}"} {
        set name [lindex $tokens $position]
        set next [lindex $tokens [expr {$position + 1}]]
        if {[mark $name] || $next eq ""} {
            error "$source: unexpected '$name' where a statement starts"
        }
        incr position 2

        # Simple attribute
        if {$next eq ":"} {
            set value [lindex $tokens $position]
            if {$value eq "" || [mark $value] || [lindex $tokens [expr {$position + 1}]] ne ";"} {
                error "$source: attribute $name has no value ended by ';'"
            }
            incr position 2
            lappend attributes $name [bare $value]
            continue
        }
        if {$next ne "("} {
            error "$source: '$name' is followed by '$next'"
        }

        # Arguments of a group or complex attribute
        set arguments {}
        while {1} {
            set token [lindex $tokens $position]
            incr position
            if {$token eq ")"} {
                break
            }
            if {$token eq "" || ([mark $token] && $token ne ",")} {
                error "$source: the arguments of $name are not closed"
            }
            if {$token ne ","} {
                lappend arguments [bare $token]
            }
        }

        # Complex attribute or group
        set after [lindex $tokens $position]
        incr position
        if {$after eq ";"} {
            lappend attributes $name $arguments
        } elseif {$after eq "\{"} {
            set inner {}
            set children [statements $tokens position $source inner]
            if {[lindex $tokens $position] ne "\}"} {
                error "$source: group $name ([join $arguments ,]) is not closed"
            }
            incr position
            lappend groups [dict create type $name args $arguments attributes $inner groups $children]
        } else {
            error "$source: $name (...) is followed by '$after'"
        }
    }
    return $groups
}

# Give the value of a group's attribute, or fail
proc ::jetra::liberty::attribute {group name source} {
    foreach {key value} [dict get $group attributes] {
        if {$key eq $name} {
            return $value
        }
    }
    error "$source: [dict get $group type] [dict get $group args] has no $name"
}

# Give the child groups of a type
proc ::jetra::liberty::children {group type} {
    set found {}
    foreach child [dict get $group groups] {
        if {[dict get $child type] eq $type} {
            lappend found $child
        }
    }
    return $found
}

# Give a unit attribute in seconds or farads. Liberty writes "1ns" and
# (1, pf), and both forms are read.
proc ::jetra::liberty::unit {value kind source} {
    set text [string tolower [join $value ""]]
    set scales {f 1e-15 p 1e-12 n 1e-9 u 1e-6 m 1e-3 "" 1}
    if {![regexp {^([0-9.]+)([fpnum]?)(s|f)$} $text -> number prefix letter]
            || ($kind eq "time" && $letter ne "s") || ($kind eq "capacitance" && $letter ne "f")} {
        error "$source: unknown $kind unit '[join $value ,]'"
    }
    return [expr {$number * [dict get $scales $prefix]}]
}

# Give a list of numbers from a Liberty index or value string
proc ::jetra::liberty::numbers {text what source} {
    set result {}
    foreach item [split $text ,] {
        set item [string trim $item]
        if {![string is double -strict $item]} {
            error "$source: $what holds '$item', which is not a number"
        }
        lappend result $item
    }
    return $result
}

# Read the timing tables of a library file. Gives a dict with the path, the
# SHA-256 of the text as read (hex, lower case), the slew share (the slew
# thresholds' span, 0.6 for 20-80), the time and capacitance units,
# default_max_transition, max_capacitance keyed by {cell pin}, inputs keyed
# by cell, each a dict of pin to its rise and fall capacitance (its
# capacitance where the pin gives no edge, and neither where it gives none),
# senses keyed by {cell pin related_pin}, each the arc's timing_sense, and
# tables keyed by {cell pin related_pin edge quantity}, each a dict of
# index_1, index_2 and values (rows by index_1). Times are in seconds and
# capacitances in farads.
proc ::jetra::liberty::library {path} {
    if {![file readable $path]} {
        error "$path: cannot be read"
    }
    set channel [open $path]
    set text [read $channel]
    close $channel
    set library [parse $text $path]

    # Units and slew thresholds
    set seconds [unit [attribute $library time_unit $path] time $path]
    set farads [unit [attribute $library capacitive_load_unit $path] capacitance $path]
    set shares {}
    foreach edge {rise fall} {
        set upper [attribute $library slew_upper_threshold_pct_$edge $path]
        set lower [attribute $library slew_lower_threshold_pct_$edge $path]
        lappend shares [expr {([numbers $upper slew_upper_threshold_pct_$edge $path]
            - [numbers $lower slew_lower_threshold_pct_$edge $path]) / 100.0}]
    }
    if {[lindex $shares 0] != [lindex $shares 1]} {
        error "$path: rise and fall slew thresholds differ"
    }

    # Tables of every timing group
    set names {
        cell_rise {rise delay} cell_fall {fall delay}
        rise_transition {rise transition} fall_transition {fall transition}
    }
    set tables [dict create]
    set senses [dict create]
    set maxima [dict create]
    set inputs [dict create]
    foreach cell [children $library cell] {
        set cell_name [lindex [dict get $cell args] 0]
        foreach pin [children $cell pin] {
            set pin_name [lindex [dict get $pin args] 0]
            # Input capacitance by edge, or the pin's capacitance for both
            if {![catch {attribute $pin direction $path} direction] && $direction eq "input"} {
                foreach edge {rise fall} {
                    if {[catch {attribute $pin ${edge}_capacitance $path} value]
                            && [catch {attribute $pin capacitance $path} value]} {
                        continue
                    }
                    set value [numbers $value "$cell_name $pin_name ${edge}_capacitance" $path]
                    dict set inputs $cell_name $pin_name $edge [expr {$value * $farads}]
                }
            }
            if {![catch {attribute $pin max_capacitance $path} maximum]} {
                set maximum [numbers $maximum "$cell_name $pin_name max_capacitance" $path]
                dict set maxima [list $cell_name $pin_name] [expr {$maximum * $farads}]
            }
            foreach timing [children $pin timing] {
                set related [attribute $timing related_pin $path]
                if {![catch {attribute $timing timing_sense $path} sense]} {
                    if {$sense ni {positive_unate negative_unate non_unate}} {
                        error "$path: $cell_name $related to $pin_name has the timing_sense '$sense'"
                    }
                    dict set senses [list $cell_name $pin_name $related] $sense
                }
                foreach table [dict get $timing groups] {
                    set type [dict get $table type]
                    if {![dict exists $names $type]} {
                        continue
                    }
                    set key [list $cell_name $pin_name $related {*}[dict get $names $type]]
                    if {[dict exists $tables $key]} {
                        error "$path: $key is given twice"
                    }
                    dict set tables $key [table $table $key $seconds $farads $path]
                }
            }
        }
    }

    # Library limits
    set transition ""
    if {![catch {attribute $library default_max_transition $path} value]} {
        set transition [expr {[numbers $value default_max_transition $path] * $seconds}]
    }
    return [dict create path $path sha256 [::sha2::sha256 -hex $text] \
        share [lindex $shares 0] seconds $seconds farads $farads \
        default_max_transition $transition max_capacitance $maxima inputs $inputs senses $senses tables $tables]
}

# Read one table group into seconds and farads, and check its shape
proc ::jetra::liberty::table {group key seconds farads source} {
    set where "$source: $key"
    set index1 [numbers [lindex [attribute $group index_1 $where] 0] index_1 $where]
    set index2 [numbers [lindex [attribute $group index_2 $where] 0] index_2 $where]
    set rows [attribute $group values $where]
    if {[llength $rows] != [llength $index1]} {
        error "$where: [llength $rows] rows of values for [llength $index1] index_1 values"
    }
    set values {}
    foreach row $rows {
        set numbers [numbers $row values $where]
        if {[llength $numbers] != [llength $index2]} {
            error "$where: a row of [llength $numbers] values for [llength $index2] index_2 values"
        }
        lappend values [lmap number $numbers {expr {$number * $seconds}}]
    }
    return [dict create \
        index_1 [lmap value $index1 {expr {$value * $seconds}}] \
        index_2 [lmap value $index2 {expr {$value * $farads}}] \
        values $values]
}

# Give a driver's resistance Rd at one output edge, in ohms: the slope of
# the edge's transition table against load, between the first and last
# load of the row whose slew is nearest slew, over ln 4. The table's
# transition is the 20-80 slew, which an RC output spends ln 4 time
# constants on. The nearest row is the nearest in log scale, and a slew
# midway between two rows takes the lower.
proc ::jetra::liberty::resistance {tables cell pin related edge slew} {
    set where "$cell $related to $pin $edge"
    if {$edge ni {rise fall}} {
        error "$where: the edge is neither rise nor fall"
    }
    if {![string is double -strict $slew] || !($slew > 0.0) || $slew == Inf} {
        error "$where: the slew '$slew' is not a positive number of seconds"
    }
    set key [list $cell $pin $related $edge transition]
    if {![dict exists $tables $key]} {
        error "$where: the library has no ${edge}_transition table"
    }
    set table [dict get $tables $key]
    set loads [dict get $table index_2]
    if {[llength $loads] < 2} {
        error "$where: the ${edge}_transition table has [llength $loads] load, where two are needed"
    }

    # Nearest row in log scale
    set chosen ""
    set nearest Inf
    foreach row_slew [dict get $table index_1] row [dict get $table values] {
        set distance [expr {log(max($slew, $row_slew) / min($slew, $row_slew))}]
        if {$distance < $nearest || ($distance == $nearest && $row_slew < $chosen_slew)} {
            set nearest $distance
            set chosen $row
            set chosen_slew $row_slew
        }
    }

    # Check that the row rises with load
    foreach before [lrange $chosen 0 end-1] after [lrange $chosen 1 end] \
            low [lrange $loads 0 end-1] high [lrange $loads 1 end] {
        if {$after <= $before} {
            error "$where: the ${edge}_transition row at the slew $chosen_slew s does not rise with load, $before s at $low F then $after s at $high F"
        }
    }
    return [expr {([lindex $chosen end] - [lindex $chosen 0]) / ([lindex $loads end] - [lindex $loads 0]) / log(4.0)}]
}
