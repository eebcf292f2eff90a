# Process kit access

namespace eval ::burlix::kit {
    variable known {ihp-sg13g2}
    variable active ""
}

# Find the kit's folder
proc ::burlix::kit::root {{name ""}} {
    variable known
    if {$name eq ""} { set name [active] }
    if {$name ni $known} {
        error "burlix: unknown kit '$name' (this project knows [join $known {, }])"
    }
    if {![info exists ::env(PDK_ROOT)] || $::env(PDK_ROOT) eq ""} {
        error "burlix: PDK_ROOT is not set, so the kit '$name' can't be found"
    }
    set dir [file join $::env(PDK_ROOT) $name]
    if {![file isdirectory $dir]} {
        error "burlix: the kit '$name' is not installed under $::env(PDK_ROOT)"
    }
    return $dir
}

# Choose the active kit
proc ::burlix::kit::use {name} {
    variable active
    root $name
    set active $name
    return $name
}

proc ::burlix::kit::active {} {
    variable active
    if {$active eq ""} {
        error "burlix: no kit is chosen yet (a design or limits file names it)"
    }
    return $active
}

proc ::burlix::kit::spiceinit {{name ""}} {
    set path [file join [root $name] libs.tech ngspice .spiceinit]
    if {![file readable $path]} {
        error "burlix: the kit's .spiceinit is missing ($path)"
    }
    return $path
}

proc ::burlix::kit::models {{name ""}} {
    return [file join [root $name] libs.tech ngspice models]
}

# Read a limits file's kit
proc ::burlix::kit::limits_kit {path} {
    if {![file readable $path]} {
        error "burlix: limits file $path can't be read"
    }
    set found {}
    set number 0
    foreach line [split [::burlix::read_text $path] \n] {
        incr number
        set text [string trim [regsub {#.*$} $line {}]]
        if {[string match {\[*} $text]} break
        if {[regexp {^kit\s*=\s*(.*)$} $text -> value]} {
            if {![regexp {^"([^"]+)"$} $value -> name]} {
                error "burlix: $path:$number: unreadable kit '$value'"
            }
            lappend found $name
        }
    }
    if {[llength $found] != 1} {
        error "burlix: $path names [expr {[llength $found] ? "[llength $found] kits" : "no kit"}], not one"
    }
    return [lindex $found 0]
}

# Read a limits file's corners
proc ::burlix::kit::corners {path} {
    if {![file readable $path]} {
        error "burlix: limits file $path can't be read"
    }
    set channel [open $path]
    set lines [split [read $channel] \n]
    close $channel

    set corners {}
    set current {}
    set inside 0
    set number 0
    foreach line $lines {
        incr number
        set text [string trim [regsub {#.*$} $line {}]]
        if {$text eq ""} continue
        if {[string match {\[*} $text]} {
            if {$inside} { lappend corners [corner_check $current $path] }
            set inside [expr {$text eq {[[corner]]}}]
            set current {}
            continue
        }
        if {!$inside} continue
        if {![regexp {^([a-z_]+)\s*=\s*(\S.*)$} $text -> key value]} {
            error "burlix: $path:$number: unreadable corner line '$line'"
        }
        if {[regexp {^"([^"]*)"$} $value -> word]} {
            set value $word
        } elseif {![string is double -strict $value]} {
            error "burlix: $path:$number: unreadable value '$value'"
        }
        dict set current $key $value
    }
    if {$inside} { lappend corners [corner_check $current $path] }
    if {[llength $corners] == 0} {
        error "burlix: $path has no \[\[corner\]\] table"
    }
    return $corners
}

proc ::burlix::kit::corner_check {corner path} {
    foreach key {name process vdd temp} {
        if {![dict exists $corner $key]} {
            error "burlix: a corner in $path has no $key"
        }
    }
    if {[dict get $corner process] ni {tt ss ff sf fs}} {
        error "burlix: corner [dict get $corner name] has an unknown process '[dict get $corner process]'"
    }
    foreach key {res cap} {
        if {![dict exists $corner $key]} { dict set corner $key typ }
        if {[dict get $corner $key] ni {typ bcs wcs}} {
            error "burlix: corner [dict get $corner name] has an unknown $key section '[dict get $corner $key]'"
        }
    }
    return $corner
}

proc ::burlix::kit::corner {corners name} {
    foreach corner $corners {
        if {[dict get $corner name] eq $name} { return $corner }
    }
    error "burlix: no corner named '$name'"
}

# Write a corner's model header
proc ::burlix::kit::header {corner {vdd ""}} {
    if {$vdd eq ""} { set vdd [dict get $corner vdd] }
    set process [dict get $corner process]
    set lines [list \
        "* corner [dict get $corner name]" \
        ".lib cornerMOSlv.lib mos_$process" \
        ".lib cornerRES.lib res_[dict get $corner res]" \
        ".lib cornerCAP.lib cap_[dict get $corner cap]" \
        ".temp [dict get $corner temp]" \
        ".param vdd=$vdd"]
    return [join $lines \n]
}

# Write a corner's header with mismatch
#
# Draw each device's own variation from the kit's mismatch sections, and fix
# the draw with the seed, as sign-off does for a sample.
proc ::burlix::kit::mismatch_header {corner seed {vdd ""}} {
    if {![string is integer -strict $seed] || $seed < 1} {
        error "burlix: a mismatch seed must be a whole number from 1, not '$seed'"
    }
    set lines {}
    foreach line [split [header $corner $vdd] \n] {
        if {[regexp {^(\.lib \S+ \S+)$} $line -> section]} {
            set line ${section}_mismatch
        }
        lappend lines $line
    }
    lappend lines ".option seed=$seed"
    return [join $lines \n]
}

