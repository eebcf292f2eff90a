# Burlix package index

package ifneeded burlix 0.1 [list apply {{dir} {
    foreach step {files kit ngspice parallel schematic table plot peak measure design datasheet command} {
        source [file join $dir $step.tcl]
    }
    package provide burlix 0.1
}} $dir]
