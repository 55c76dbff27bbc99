# Package index of jetra
package ifneeded jetra 0.1 [list apply {{dir} {
    foreach part {spef tree moments liberty side table response reduce crossing edm driver} {
        source [file join $dir $part.tcl]
    }
    package provide jetra 0.1
}} $dir]
