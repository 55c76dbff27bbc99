# Liberty functions and timing senses

namespace eval ::test::function {
    namespace import ::tcltest::test

    test function-inverter {an inverter's arc is negative_unate with no side input} {
        ::char::function::arcs "(!A)" A
    } {{pin A sense negative_unate states {{}}}}

    test function-nand2 {each NAND2 input switches the output only with the other high} {
        ::char::function::arcs "(!(A & B))" {A B}
    } {{pin A sense negative_unate states {{B 1}}} {pin B sense negative_unate states {{A 1}}}}

    test function-a21oi {B1 of the AOI21 has three sensitising side states} {
        set arcs [::char::function::arcs "(!((A1&A2) | B1))" {A1 A2 B1}]
        list [llength $arcs] [dict get [lindex $arcs 2] states] [dict get [lindex $arcs 0] states]
    } {3 {{A1 0 A2 0} {A1 1 A2 0} {A1 0 A2 1}} {{A2 1 B1 0}}}

    test function-buffer {a function that follows its input is positive_unate} {
        dict get [lindex [::char::function::arcs "A * B + A * C" {A B C}] 0] sense
    } positive_unate

    test function-xor {an exclusive or is non_unate} {
        dict get [lindex [::char::function::arcs "A ^ B" {A B}] 0] sense
    } non_unate

    test function-unused-input {an input outside the function has no arc} {
        llength [::char::function::arcs "(!A)" {A B}]
    } 1

    test function-unknown-operator {an operator that is not read fails} -body {
        ::char::function::expression "A % B"
    } -returnCodes error -match glob -result {*holds '%'*}

    test function-unknown-pin {a function that names no input fails} -body {
        ::char::function::arcs "(!C)" {A}
    } -returnCodes error -match glob -result {*names C, which is not an input*}

    test function-missing-level {evaluation without a pin's level fails} -body {
        ::char::function::value "(A & B)" {A 1}
    } -returnCodes error -match glob -result {*needs a level for B*}

    test function-garbled {an unbalanced function fails} -body {
        ::char::function::value "(A & " {A 1}
    } -returnCodes error -match glob -result {*cannot be evaluated*}
}
