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
