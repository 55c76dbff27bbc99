# Kit Liberty header reader

namespace eval ::char::header {
    variable required {
        delay_model time_unit voltage_unit capacitive_load_unit
        input_threshold_pct_rise input_threshold_pct_fall
        output_threshold_pct_rise output_threshold_pct_fall
        slew_lower_threshold_pct_rise slew_lower_threshold_pct_fall
        slew_upper_threshold_pct_rise slew_upper_threshold_pct_fall
        slew_derate_from_library
        nom_process nom_temperature nom_voltage
        default_operating_conditions operating_conditions
        default_max_transition voltage_map
    }
}

# Read the library-level attributes that come before the first cell.
# Simple attributes keep their text as written, complex ones their argument
# list, voltage_map collects every entry, and operating_conditions keeps the
# group's name and body lines.
proc ::char::header::read {path} {
    variable required
    if {![file readable $path]} {
        error "kit Liberty $path cannot be read"
    }
    set channel [open $path r]
    set header [dict create]
    set depth 0
    set group ""
    set number 0
    while {[gets $channel line] >= 0} {
        incr number
        set text [string trim $line]
        if {[regexp {^cell\s*\(} $text]} {
            break
        }

        # Track groups, keeping only operating_conditions
        if {[regexp {^(\w+)\s*\(\s*"?([^")]*)"?\s*\)\s*\{$} $text -> kind name]} {
            incr depth
            if {$depth == 2 && $kind eq "operating_conditions"} {
                set group $name
                set body {}
            }
            continue
        }
        if {$text eq "\}"} {
            if {$depth == 2 && $group ne ""} {
                dict set header operating_conditions [list $group $body]
                set group ""
            }
            incr depth -1
            continue
        }
        if {$group ne ""} {
            lappend body $text
            continue
        }
        if {$depth != 1} {
            continue
        }

        # Library attributes
        if {[regexp {^(\w+)\s*:\s*(.+?)\s*;$} $text -> key value]} {
            dict set header $key $value
        } elseif {[regexp {^voltage_map\s*\((.+)\)\s*;$} $text -> value]} {
            dict lappend header voltage_map $value
        } elseif {[regexp {^(\w+)\s*\((.+)\)\s*;$} $text -> key value]} {
            dict set header $key $value
        }
    }
    close $channel
    if {$depth == 0} {
        error "kit Liberty $path has no library group"
    }
    foreach key $required {
        if {![dict exists $header $key]} {
            error "kit Liberty $path has no $key in its header"
        }
    }
    return $header
}

# Give an attribute as a number, without quotes
proc ::char::header::number {header key} {
    set text [string trim [dict get $header $key] {"}]
    if {![string is double -strict $text]} {
        error "header attribute $key is '$text', not a number"
    }
    return $text
}

# Give the time unit in seconds
proc ::char::header::seconds {header} {
    return [unit [string trim [dict get $header time_unit] {"}] s time_unit]
}

# Give the capacitance unit in farads
proc ::char::header::farads {header} {
    set words [split [dict get $header capacitive_load_unit] ,]
    if {[llength $words] != 2} {
        error "capacitive_load_unit is '[dict get $header capacitive_load_unit]'"
    }
    lassign $words scale name
    set scale [string trim $scale]
    set name [string tolower [string trim $name { "}]]
    if {![string is double -strict $scale]} {
        error "capacitive_load_unit has the scale '$scale'"
    }
    return [expr {$scale * [unit 1$name f capacitive_load_unit]}]
}

# Give the voltage unit in volts
proc ::char::header::volts {header} {
    return [unit [string trim [dict get $header voltage_unit] {"}] v voltage_unit]
}

# Turn text such as 1ns or 1pf into a number of base units.
proc ::char::header::unit {text base key} {
    set prefixes {f 1e-15 p 1e-12 n 1e-9 u 1e-6 m 1e-3 {} 1}
    if {![regexp -nocase "^(\[0-9.\]+)(\[fpnum\]?)$base\$" $text -> count prefix]} {
        error "$key is '$text', which is not a unit of $base"
    }
    return [expr {$count * [dict get $prefixes [string tolower $prefix]]}]
}

# Give a threshold as a fraction of the swing
proc ::char::header::fraction {header key} {
    set value [number $header $key]
    if {$value <= 0 || $value >= 100} {
        error "header attribute $key is $value, outside 0 to 100 percent"
    }
    return [expr {$value / 100.0}]
}

# Give {name volts} for each voltage_map entry
proc ::char::header::supplies {header} {
    set found {}
    foreach entry [dict get $header voltage_map] {
        lassign [split $entry ,] name value
        set name [string trim $name { "}]
        set value [string trim $value]
        if {![string is double -strict $value]} {
            error "voltage_map of $name is '$value'"
        }
        dict set found $name $value
    }
    return $found
}
