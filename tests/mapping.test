# The comparator mapped by Yosys onto the committed Liberty

source [file join $::root designs mapping.tcl]

namespace eval ::test::mapping {
    namespace import ::tcltest::test
    variable design [file join $::root designs comparator]
    variable rtl [file join $design comparator.v]
    variable netlist [file join $design comparator.mapped.v]
    variable liberty [file join $::root lib [::char::setting library].lib]
    variable models [lsort [glob -nocomplain -directory [file join $::root lib verilog] *.v]]
    variable folder [file join $::root build test mapping]
    file delete -force $folder
    file mkdir $folder

    # Write a copy of the mapped netlist with each pair of map applied once
    proc altered {name map} {
        variable netlist
        variable folder
        set text [::mapping::slurp $netlist]
        foreach {from to} $map {
            set at [string first $from $text]
            if {$at < 0} {
                error "the mapped netlist holds no '$from'"
            }
            set text [string replace $text $at [expr {$at + [string length $from] - 1}] $to]
        }
        set path [file join $folder $name]
        set channel [open $path w]
        puts -nonewline $channel $text
        close $channel
        return $path
    }

    test mapping-cells {the mapped netlist uses only cells of the Liberty, in the counts that the README gives} {
        set counts [::mapping::cells $netlist comparator $liberty [file join $folder cells]]
        puts "mapping: [dict size $counts] cell types, [::tcl::mathop::+ {*}[dict values $counts]] cells: $counts"
        set counts
    } {sky130_fd_sc_hd__a21oi_1 3 sky130_fd_sc_hd__inv_1 16 sky130_fd_sc_hd__nand2_1 17}

    test mapping-undefined-cell {a cell type that neither the Liberty nor the netlist defines fails} -body {
        ::mapping::cells [altered undefined.v {sky130_fd_sc_hd__nand2_1 sky130_fd_sc_hd__nor2_1}] comparator $liberty [file join $folder undefined]
    } -returnCodes error -match glob -result {yosys failed*nor2_1*}

    test mapping-foreign-cell {a cell type that the netlist defines itself is no library cell and fails} -body {
        set path [altered foreign.v {sky130_fd_sc_hd__nand2_1 own_nand2}]
        set channel [open $path a]
        puts $channel "module own_nand2 (A, B, Y);\n  input A;\n  input B;\n  output Y;\n  assign Y = ~(A & B);\nendmodule"
        close $channel
        ::mapping::cells $path comparator $liberty [file join $folder foreign]
    } -returnCodes error -match glob -result {*defines the module own_nand2,*}

    test mapping-redefined-cell {a netlist that defines a module under a library cell's name fails} -body {
        set path [file join $folder redefined.v]
        file copy -force $netlist $path
        set channel [open $path a]
        puts $channel "module sky130_fd_sc_hd__nand2_1 (A, B, Y);\n  input A;\n  input B;\n  output Y;\n  assign Y = A | B;\nendmodule"
        close $channel
        ::mapping::cells $path comparator $liberty [file join $folder redefined]
    } -returnCodes error -match glob -result {*defines the module sky130_fd_sc_hd__nand2_1,*}

    test mapping-missing {a missing netlist fails} -body {
        ::mapping::cells [file join $folder none.v] comparator $liberty [file join $folder missing]
    } -returnCodes error -match glob -result {*none.v cannot be read}

    test mapping-garbled {a netlist cut short fails} -body {
        set text [::mapping::slurp $netlist]
        set path [file join $folder cut.v]
        set channel [open $path w]
        puts -nonewline $channel [string range $text 0 [expr {[string length $text] / 2}]]
        close $channel
        ::mapping::cells $path comparator $liberty [file join $folder cut]
    } -returnCodes error -match glob -result {yosys failed*}

    test mapping-proof {the mapped netlist is proved equal to the RTL over the cells' Verilog models} {
        ::mapping::prove $rtl $netlist comparator $models [file join $folder proof]
    } proved

    test mapping-proof-wrong {a netlist whose greater and less outputs are swapped fails the proof} -body {
        ::mapping::prove $rtl [altered swapped.v {.Y(greater) .Y(swapped) .Y(less) .Y(greater) .Y(swapped) .Y(less)}] comparator $models [file join $folder wrong]
    } -returnCodes error -match glob -result {yosys failed*proof did fail*}

    test mapping-proof-missing-model {a proof without the cells' models fails} -body {
        ::mapping::prove $rtl $netlist comparator [file join $folder none.v] [file join $folder nomodel]
    } -returnCodes error -match glob -result {*none.v cannot be read}

    # Map the RTL again in a copy of the project's files that the script reads
    test mapping-again {the committed command maps the RTL into the committed netlist again} {
        set copy [file join $folder again]
        foreach path [list designs/comparator/comparator.v designs/comparator/map.ys lib/[file tail $liberty]] {
            file mkdir [file join $copy [file dirname $path]]
            file copy -force [file join $::root $path] [file join $copy $path]
        }
        set pwd [pwd]
        cd $copy
        try {
            ::mapping::run [list -q -s designs/comparator/map.ys]
        } finally {
            cd $pwd
        }
        expr {[::mapping::slurp [file join $copy designs comparator comparator.mapped.v]] eq [::mapping::slurp $netlist]}
    } 1
}
