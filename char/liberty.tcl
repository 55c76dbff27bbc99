# NLDM Liberty writer

namespace eval ::char::liberty {
    variable copied {
        technology delay_model time_unit voltage_unit capacitive_load_unit
        default_max_transition default_operating_conditions
        input_threshold_pct_fall input_threshold_pct_rise
        output_threshold_pct_fall output_threshold_pct_rise
        slew_lower_threshold_pct_fall slew_lower_threshold_pct_rise
        slew_upper_threshold_pct_fall slew_upper_threshold_pct_rise
        slew_derate_from_library nom_process nom_temperature nom_voltage
    }
    variable complex {technology capacitive_load_unit}
    variable supplies {
        VGND primary_ground
        VNB pwell
        VPB nwell
        VPWR primary_power
    }
}

# Write a number as the library does
proc ::char::liberty::number {value} {
    return [format %.10f $value]
}

# Write a list of numbers as one quoted Liberty string.
proc ::char::liberty::row {values} {
    set words {}
    foreach value $values {
        lappend words [number $value]
    }
    return "\"[join $words {, }]\""
}

# Give the library text. cells is a list of dicts with the keys name, ports,
# inputs (pin to a dict of rise and fall capacitance in library units) and
# outputs (pin to a dict of function, max_capacitance and timings). Each
# timing is a dict of related_pin, timing_sense and tables, where tables maps
# cell_rise, rise_transition, cell_fall and fall_transition to
# {index_1 index_2 values} in library units.
proc ::char::liberty::text {name header cells comment} {
    variable copied
    variable complex
    variable supplies

    set out "/*\n"
    foreach line [split [string trimright $comment] \n] {
        append out [string trimright " * $line"] \n
    }
    append out " */\n"
    append out "library (\"$name\") \{\n"

    # Header attributes, as the kit writes them
    foreach key $copied {
        set value [dict get $header $key]
        if {$key in $complex} {
            append out "    $key ($value);\n"
        } else {
            append out "    $key : $value;\n"
        }
    }
    lassign [dict get $header operating_conditions] condition body
    append out "    operating_conditions (\"$condition\") \{\n"
    foreach line $body {
        append out "        $line\n"
    }
    append out "    \}\n"
    set voltages [::char::header::supplies $header]
    foreach supply [dict keys $supplies] {
        if {![dict exists $voltages $supply]} {
            error "the kit header has no voltage_map for $supply"
        }
        append out "    voltage_map (\"$supply\", [dict get $voltages $supply]);\n"
    }

    # One template for each table shape
    set shapes {}
    foreach cell $cells {
        dict for {pin output} [dict get $cell outputs] {
            foreach timing [dict get $output timings] {
                dict for {kind table} [dict get $timing tables] {
                    lassign $table index1 index2
                    lappend shapes [list [llength $index1] [llength $index2]]
                }
            }
        }
    }
    foreach shape [lsort -unique -dictionary $shapes] {
        lassign $shape count1 count2
        append out "    lu_table_template (\"[template $shape]\") \{\n"
        append out "        variable_1 : \"input_net_transition\";\n"
        append out "        variable_2 : \"total_output_net_capacitance\";\n"
        append out "        index_1 (\"[join [counting $count1] {, }]\");\n"
        append out "        index_2 (\"[join [counting $count2] {, }]\");\n"
        append out "    \}\n"
    }

    foreach cell $cells {
        append out [cell $cell]
    }
    append out "\}\n"
    return $out
}

# Give the template name of a table shape, as the kit names its own.
proc ::char::liberty::template {shape} {
    return "del_1_[lindex $shape 0]_[lindex $shape 1]"
}

# Give the numbers 1 to count
proc ::char::liberty::counting {count} {
    set numbers {}
    for {set k 1} {$k <= $count} {incr k} {
        lappend numbers $k
    }
    return $numbers
}

# Give one cell group
proc ::char::liberty::cell {cell} {
    variable supplies
    set out "    cell (\"[dict get $cell name]\") \{\n"
    dict for {supply kind} $supplies {
        if {$supply ni [dict get $cell ports]} {
            error "[dict get $cell name] has no port $supply"
        }
        append out "        pg_pin (\"$supply\") \{\n"
        append out "            pg_type : \"$kind\";\n"
        if {$kind in {nwell pwell}} {
            append out "            physical_connection : \"device_layer\";\n"
        }
        append out "            voltage_name : \"$supply\";\n"
        append out "        \}\n"
    }
    dict for {pin loads} [dict get $cell inputs] {
        set rise [dict get $loads rise]
        set fall [dict get $loads fall]
        append out "        pin (\"$pin\") \{\n"
        append out "            direction : \"input\";\n"
        append out "            capacitance : [number [expr {($rise + $fall) / 2.0}]];\n"
        append out "            fall_capacitance : [number $fall];\n"
        append out "            rise_capacitance : [number $rise];\n"
        append out "            related_ground_pin : \"VGND\";\n"
        append out "            related_power_pin : \"VPWR\";\n"
        append out "        \}\n"
    }
    dict for {pin output} [dict get $cell outputs] {
        append out "        pin (\"$pin\") \{\n"
        append out "            direction : \"output\";\n"
        append out "            function : \"[dict get $output function]\";\n"
        append out "            max_capacitance : [number [dict get $output max_capacitance]];\n"
        append out "            related_ground_pin : \"VGND\";\n"
        append out "            related_power_pin : \"VPWR\";\n"
        foreach timing [dict get $output timings] {
            append out "            timing () \{\n"
            append out "                related_pin : \"[dict get $timing related_pin]\";\n"
            append out "                timing_sense : \"[dict get $timing timing_sense]\";\n"
            append out "                timing_type : \"combinational\";\n"
            foreach kind {cell_rise rise_transition cell_fall fall_transition} {
                append out [table $kind [dict get $timing tables $kind]]
            }
            append out "            \}\n"
        }
        append out "        \}\n"
    }
    append out "    \}\n"
    return $out
}

# Give one table group
proc ::char::liberty::table {kind table} {
    lassign $table index1 index2 values
    if {[llength $values] != [llength $index1]} {
        error "$kind has [llength $values] rows for [llength $index1] slews"
    }
    set shape [list [llength $index1] [llength $index2]]
    set out "                $kind (\"[template $shape]\") \{\n"
    append out "                    index_1 ([row $index1]);\n"
    append out "                    index_2 ([row $index2]);\n"
    set rows {}
    foreach values_row $values {
        if {[llength $values_row] != [llength $index2]} {
            error "$kind has a row of [llength $values_row] entries for [llength $index2] loads"
        }
        lappend rows [row $values_row]
    }
    append out "                    values ([join $rows ", \\\n                        "]);\n"
    append out "                \}\n"
    return $out
}

################################################################
# Reading tables back

# Split Liberty text into tokens: quoted strings, punctuation and words.
# Comments outside strings and line continuations are dropped first.
proc ::char::liberty::tokens {text} {
    set kept ""
    set at 0
    set comment -1
    while {1} {
        set quote [string first \" $text $at]

        # Look for the next comment again only once the last one found is passed
        if {$comment >= 0 && $comment < $at} {
            set comment [string first "/*" $text $at]
        } elseif {$at == 0} {
            set comment [string first "/*" $text]
        }
        if {$quote < 0 && $comment < 0} {
            append kept [string range $text $at end]
            break
        }
        if {$comment >= 0 && ($quote < 0 || $comment < $quote)} {
            set end [string first "*/" $text [expr {$comment + 2}]]
            if {$end < 0} {
                error "a comment is not closed"
            }
            append kept [string range $text $at [expr {$comment - 1}]] " "
            set at [expr {$end + 2}]
        } else {
            set end [string first \" $text [expr {$quote + 1}]]
            if {$end < 0} {
                error "a string is not closed"
            }
            append kept [string range $text $at $end]
            set at [expr {$end + 1}]
        }
    }
    regsub -all {\\\n} $kept " " kept
    return [regexp -all -inline {"[^"]*"|[(){}:;,]|[^\s(){}:;,"]+} $kept]
}

# Tell whether a word is a decimal number, which NaN, Inf and hexadecimal
# words are not, though Tcl reads them as doubles.
proc ::char::liberty::decimal {word} {
    return [regexp {^[-+]?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:[eE][-+]?[0-9]+)?$} $word]
}

# Parse the statements from token at up to the closing brace of the group or
# the end. Each statement is {simple NAME VALUE}, {complex NAME ARGUMENTS} or
# {group NAME ARGUMENTS BODY}. Gives the statements and the next token.
proc ::char::liberty::statements {tokens at inside} {
    set found {}
    set count [llength $tokens]
    while {$at < $count} {
        set name [lindex $tokens $at]
        if {$name eq "\}"} {
            if {!$inside} {
                error "a closing brace has no group"
            }
            return [list $found [expr {$at + 1}]]
        }
        if {![regexp {^[A-Za-z_][A-Za-z0-9_.]*$} $name]} {
            error "'$name' stands where an attribute or group name should"
        }
        set next [lindex $tokens [expr {$at + 1}]]
        if {$next eq ":"} {
            set value [lindex $tokens [expr {$at + 2}]]
            if {$value eq "" || [lindex $tokens [expr {$at + 3}]] ne ";"} {
                error "the attribute $name has no value ended by a semicolon"
            }
            lappend found [list simple $name [string trim $value {"}]]
            incr at 4
            continue
        }
        if {$next ne "("} {
            error "the attribute or group $name is followed by '$next'"
        }

        # Read the arguments up to the closing parenthesis
        set arguments {}
        set at [expr {$at + 2}]
        while {1} {
            if {$at >= $count} {
                error "the arguments of $name are not closed"
            }
            set token [lindex $tokens $at]
            incr at
            if {$token eq ")"} {
                break
            }
            if {$token in {( \{ \} : ;}} {
                error "the arguments of $name hold '$token'"
            }
            if {$token ne ","} {
                lappend arguments [string trim $token {"}]
            }
        }
        set after [lindex $tokens $at]
        if {$after eq ";"} {
            lappend found [list complex $name $arguments]
            incr at
        } elseif {$after eq "\{"} {
            lassign [statements $tokens [expr {$at + 1}] 1] body at
            lappend found [list group $name $arguments $body]
        } else {
            error "$name (...) is followed by '$after'"
        }
    }
    if {$inside} {
        error "a group is not closed at the end of the text"
    }
    return [list $found $at]
}

# Give a list of numbers from the arguments of index_1, index_2 or values.
proc ::char::liberty::numbers {arguments what} {
    set found {}
    foreach argument $arguments {
        set row {}
        foreach word [split $argument ,] {
            set word [string trim $word]
            if {![decimal $word]} {
                error "$what holds '$word', which is not a number"
            }
            lappend row $word
        }
        lappend found $row
    }
    return $found
}

# Check one table {index_1 I index_2 J values V}: rising indexes, and one row
# for each point of index_1 with one entry for each point of index_2.
proc ::char::liberty::check {table what} {
    foreach key {index_1 index_2 values} {
        if {![dict exists $table $key]} {
            error "$what has no $key"
        }
    }
    foreach key {index_1 index_2} {
        set index [dict get $table $key]
        if {[llength $index] < 1} {
            error "$what has an empty $key"
        }
        foreach low [lrange $index 0 end-1] high [lrange $index 1 end] {
            if {$high <= $low} {
                error "$what has $key values that do not rise: $low then $high"
            }
        }
    }
    set values [dict get $table values]
    if {[llength $values] != [llength [dict get $table index_1]]} {
        error "$what has [llength $values] rows for [llength [dict get $table index_1]] points of index_1"
    }
    foreach row $values {
        if {[llength $row] != [llength [dict get $table index_2]]} {
            error "$what has a row of [llength $row] entries for [llength [dict get $table index_2]] points of index_2"
        }
    }
}

# Read the timing tables of a Liberty text. Gives a dict from cell, output
# pin, related pin and table kind (cell_rise, rise_transition, cell_fall,
# fall_transition) to {index_1 I index_2 J values V}, each table with its
# own indexes. A garbled text, a table without its indexes, a table given
# twice and two timing groups for one pin pair fail.
proc ::char::liberty::tables {text} {
    lassign [statements [tokens $text] 0 0] top
    set libraries [lsearch -all -inline -index 1 [lsearch -all -inline -index 0 $top group] library]
    if {[llength $libraries] != 1} {
        error "the text holds [llength $libraries] library groups"
    }
    set found [dict create]
    foreach cell [lindex $libraries 0 3] {
        lassign $cell kind name arguments body
        if {$kind ne "group" || $name ne "cell"} {
            continue
        }
        set cell_name [lindex $arguments 0]
        foreach pin $body {
            lassign $pin kind name arguments pin_body
            if {$kind ne "group" || $name ne "pin"} {
                continue
            }
            if {[llength $arguments] != 1} {
                error "a pin group of $cell_name names [llength $arguments] pins, where one is read here"
            }
            set pin_name [lindex $arguments 0]
            foreach timing $pin_body {
                lassign $timing kind name - timing_body
                if {$kind ne "group" || $name ne "timing"} {
                    continue
                }
                set related ""
                foreach item $timing_body {
                    if {[lrange $item 0 1] eq {simple related_pin}} {
                        set related [lindex $item 2]
                    }
                }
                set where "$cell_name $pin_name"
                if {$related eq ""} {
                    error "a timing group of $where has no related_pin"
                }
                if {[dict exists $found $cell_name $pin_name $related]} {
                    error "$where has two timing groups related to $related"
                }
                dict set found $cell_name $pin_name $related {}
                foreach item $timing_body {
                    lassign $item kind table_kind - table_body
                    if {$kind ne "group" || $table_kind ni {cell_rise rise_transition cell_fall fall_transition}} {
                        continue
                    }
                    set what "$where $related $table_kind"
                    if {[dict exists $found $cell_name $pin_name $related $table_kind]} {
                        error "$what is given twice"
                    }
                    set table [dict create]
                    foreach entry $table_body {
                        lassign $entry entry_kind key arguments
                        if {$entry_kind ne "complex" || $key ni {index_1 index_2 values}} {
                            continue
                        }
                        if {[dict exists $table $key]} {
                            error "$what has two $key"
                        }
                        if {$key eq "values"} {
                            dict set table values [numbers $arguments "$what values"]
                        } elseif {[llength $arguments] != 1} {
                            error "$what has $key of [llength $arguments] strings, where one is read"
                        } else {
                            dict set table $key [lindex [numbers $arguments "$what $key"] 0]
                        }
                    }
                    check $table $what
                    dict set found $cell_name $pin_name $related $table_kind $table
                }
            }
        }
    }
    return $found
}
