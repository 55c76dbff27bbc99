# Liberty functions, arcs and timing senses

namespace eval ::char::function {}

# Translate a Liberty function such as "(!A & B) | C" into a Tcl expression
# over the array v. The operators read are ! for not, & and * for and, | and
# + for or, and ^ for exclusive or.
proc ::char::function::expression {text} {
    set result ""
    set pins {}
    set rest [string trim $text]
    while {$rest ne ""} {
        if {[regexp {^\s+} $rest space]} {
            set rest [string range $rest [string length $space] end]
            continue
        }
        if {[regexp {^[A-Za-z_][A-Za-z0-9_]*} $rest name]} {
            append result "\$v($name)"
            if {$name ni $pins} {
                lappend pins $name
            }
        } elseif {[regexp {^[01]} $rest name]} {
            append result $name
        } else {
            set name [string index $rest 0]
            switch -- $name {
                ! { append result "!" }
                & - * { append result " && " }
                | - + { append result " || " }
                ^ { append result " ^ " }
                ( - ) { append result $name }
                default { error "function '$text' holds '$name', which is not read here" }
            }
        }
        set rest [string range $rest [string length $name] end]
    }
    return [list $result $pins]
}

# Evaluate a function for the levels in the dict levels.
proc ::char::function::value {text levels} {
    lassign [expression $text] body pins
    foreach pin $pins {
        if {![dict exists $levels $pin]} {
            error "function '$text' needs a level for $pin"
        }
        set v($pin) [dict get $levels $pin]
    }
    if {[catch {expr $body} result]} {
        error "function '$text' cannot be evaluated: $result"
    }
    return [expr {$result ? 1 : 0}]
}

# Give, for each input of the function, its timing sense and the side states
# under which it switches the output. A side state is a dict of the other
# inputs' levels. The sense comes from the function alone.
proc ::char::function::arcs {text inputs} {
    lassign [expression $text] body pins
    foreach pin $pins {
        if {$pin ni $inputs} {
            error "function '$text' names $pin, which is not an input"
        }
    }
    set arcs {}
    foreach pin $inputs {
        if {$pin ni $pins} {
            continue
        }
        set others [lsearch -all -inline -exact -not $inputs $pin]
        set states {}
        set senses {}
        for {set code 0} {$code < (1 << [llength $others])} {incr code} {
            set side [dict create]
            set bit 0
            foreach other $others {
                dict set side $other [expr {($code >> $bit) & 1}]
                incr bit
            }
            set low [value $text [dict merge $side [dict create $pin 0]]]
            set high [value $text [dict merge $side [dict create $pin 1]]]
            if {$low != $high} {
                lappend states $side
                lappend senses [expr {$high ? "positive_unate" : "negative_unate"}]
            }
        }
        if {$states eq {}} {
            continue
        }
        set senses [lsort -unique $senses]
        set sense [expr {[llength $senses] == 1 ? [lindex $senses 0] : "non_unate"}]
        lappend arcs [dict create pin $pin sense $sense states $states]
    }
    return $arcs
}
