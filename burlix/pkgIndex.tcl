# Burlix package index

package ifneeded burlix 0.1 [list apply {{dir} {
    foreach step {kit ngspice schematic table plot design} {
        source [file join $dir $step.tcl]
    }
    package provide burlix 0.1
}} $dir]
