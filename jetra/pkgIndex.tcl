# Package index of jetra
package ifneeded jetra 0.1 [list apply {{dir} {
    foreach part {spef tree moments liberty side table response reduce crossing edm driver stage design sdf} {
        source [file join $dir $part.tcl]
    }

    # Add the commands only inside OpenSTA's sta, whose command layer they use
    if {[info commands ::sta::proc_redirect] ne ""} {
        source [file join $dir sta.tcl]
    }
    package provide jetra 0.1
}} $dir]
