# Command-line arguments

namespace eval ::burlix::command {}

# Parse arguments against a form
proc ::burlix::command::parse {command form arguments} {
    set names {}
    set required {}
    set options {}
    for {set k 0} {$k < [llength $form]} {incr k} {
        set word [lindex $form $k]
        if {[string match --* $word]} {
            dict set options $word [lindex $form [incr k]]
        } elseif {[string match {*\?} $word]} {
            lappend names [string tolower [string range $word 0 end-1]]
        } else {
            lappend names [string tolower $word]
            lappend required [string tolower $word]
        }
    }

    # Take the options out
    set result {}
    foreach name $names { dict set result $name "" }
    dict for {option value} $options { dict set result [string range $option 2 end] "" }
    set words {}
    for {set k 0} {$k < [llength $arguments]} {incr k} {
        set word [lindex $arguments $k]
        if {[string match -* $word] && ![::burlix::is_decimal $word]} {
            if {![dict exists $options $word]} {
                error "burlix: $command has no option '$word' (usage: [usage $command $form])"
            }
            if {$k + 1 >= [llength $arguments]} {
                error "burlix: $word of $command needs a [dict get $options $word]"
            }
            dict set result [string range $word 2 end] [lindex $arguments [incr k]]
            continue
        }
        lappend words $word
    }

    # Match the positional arguments
    if {[llength $words] > [llength $names]} {
        error "burlix: $command takes no argument '[lindex $words [llength $names]]' (usage: [usage $command $form])"
    }
    if {[llength $words] < [llength $required]} {
        error "burlix: $command needs [string toupper [lindex $required [llength $words]]] (usage: [usage $command $form])"
    }
    foreach name $names word $words {
        if {$word ne ""} { dict set result $name $word }
    }
    return $result
}

proc ::burlix::command::usage {command form} {
    set words [list burlix $command]
    for {set k 0} {$k < [llength $form]} {incr k} {
        set word [lindex $form $k]
        if {[string match --* $word]} {
            lappend words "?$word [lindex $form [incr k]]?"
        } elseif {[string match {*\?} $word]} {
            lappend words "?[string range $word 0 end-1]?"
        } else {
            lappend words $word
        }
    }
    return [join $words]
}

# Choose a cell bench's inputs
proc ::burlix::command::cell_bench {design options cell name} {
    if {[info exists ::env(SIGNOFF_CORNER)]} {
        foreach key {corner netlist} {
            if {[dict get $options $key] ne ""} {
                error "burlix: signoff sets the $key of $name, so none may be given"
            }
        }
        foreach variable {SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_DIR} {
            if {![info exists ::env($variable)]} {
                error "burlix: signoff set SIGNOFF_CORNER but not $variable"
            }
        }
        return [list $::env(SIGNOFF_CORNER) [::burlix::read_text $::env(SIGNOFF_HEADER)] \
            [::burlix::read_text $::env(SIGNOFF_NETLIST)] [file join $::env(SIGNOFF_DIR) runs]]
    }

    # Run on the plain path
    set corner [dict get $options corner]
    if {$corner eq ""} { set corner tt }
    set netlist [dict get $options netlist]
    set limits [::burlix::kit::corner [::burlix::kit::corners [dict get $design limits]] $corner]
    if {$netlist eq ""} {
        set netlist build/netlist/$cell.spice
        ::burlix::design::fresh $netlist "make views rebuilds the schematic netlist"
    } elseif {[file isdirectory $netlist]} {
        error "burlix: --netlist $netlist is a folder, not a netlist file"
    } elseif {![file isfile $netlist]} {
        error "burlix: --netlist $netlist is missing"
    } else {
        ::burlix::design::fresh $netlist "rebuild it from the current design"
    }
    return [list $corner [::burlix::kit::header $limits] [::burlix::read_text $netlist] \
        build/runs/$name-$corner]
}
