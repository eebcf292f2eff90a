# ngspice batch runner

namespace eval ::burlix::ngspice {
    variable program ngspice

    # Spot failures in a log
    variable failures {
        {(?i)\merror\M}
        {(?i)\mfatal\M}
        {(?i)could not find}
        {(?i)unable to find}
        {(?i)no such vector}
        {(?i)timestep too small}
        {(?i)simulation\(s\) aborted}
        {(?i)\mfailed\M}
        {(?i)segmentation fault}
    }

    # Pass the first step of ngspice's convergence aids
    #
    # A failed dynamic gmin stepping is followed by true gmin stepping and
    # source stepping, and the analysis stops with an error of its own only
    # when those fail too, so that one warning is not a failure.
    variable passed {
        {^Warning: Dynamic gmin stepping failed\s*$}
    }
}

# Run a deck in its own folder
proc ::burlix::ngspice::run {folder deck figures {kit ""}} {
    return [lindex [run_all [list [list $folder $deck $figures]] $kit] 0]
}

# Run decks at once, each in its own folder
#
# Start every deck before waiting for any, so that the decks of one bench
# share the machine's cores. Add num_threads=1 to each copied .spiceinit,
# because ngspice loads OSDI devices on two OpenMP threads whatever
# OMP_NUM_THREADS says. Return each deck's figures in the order given.
proc ::burlix::ngspice::run_all {jobs {kit ""}} {
    variable program
    if {$kit eq ""} { set kit [::burlix::kit::active] }
    set spiceinit [::burlix::kit::spiceinit $kit]
    if {[auto_execok $program] eq ""} {
        error "burlix: the simulator '$program' is not installed"
    }

    # Write the run folders
    foreach job $jobs {
        lassign $job folder deck
        file delete -force $folder
        file mkdir $folder
        file copy $spiceinit [file join $folder .spiceinit]
        set channel [open [file join $folder .spiceinit] a]
        puts $channel "\n* one thread for this run\nset num_threads=1"
        close $channel
        ::burlix::write_text [file join $folder deck.sp] "$deck\n"
    }

    # Start ngspice in every folder
    set saved [array get ::env]
    set ::env(PDK) $kit
    set ::env(OMP_NUM_THREADS) 1
    set here [pwd]
    set channels {}
    set failed ""
    foreach job $jobs {
        cd [lindex $job 0]
        if {[catch {open "|$program -b deck.sp >& run.log" w} channel]} {
            set failed $channel
        } else {
            lappend channels $channel
        }
        cd $here
        if {$failed ne ""} break
    }
    array unset ::env
    array set ::env $saved

    # Wait for each and read its log
    set statuses {}
    foreach channel $channels {
        lappend statuses [list [catch {close $channel} message] $message]
    }
    if {$failed ne ""} {
        error "burlix: ngspice did not start: $failed"
    }
    set results {}
    foreach job $jobs status $statuses {
        lassign $job folder deck figures
        lassign $status code message
        set log [file join $folder run.log]
        if {![file readable $log]} {
            error "burlix: ngspice left no log in $folder ($message)"
        }
        set text [::burlix::read_text $log]
        if {$code} {
            error "burlix: ngspice failed in $folder: [first_failure $text $message]"
        }
        set failure [first_failure $text ""]
        if {$failure ne ""} {
            error "burlix: ngspice reported an error in $folder: $failure"
        }
        if {[catch {figures $text $figures} result]} {
            error "$result (run in $folder)"
        }
        lappend results $result
    }
    return $results
}

proc ::burlix::ngspice::first_failure {text fallback} {
    variable failures
    variable passed
    foreach line [split $text \n] {
        # Skip the echoed deck title
        if {[string match {Circuit: *} $line]} continue
        set benign 0
        foreach pattern $passed {
            if {[regexp $pattern $line]} { set benign 1 }
        }
        if {$benign} continue
        foreach pattern $failures {
            if {[regexp $pattern $line]} { return [string trim $line] }
        }
    }
    return $fallback
}

# Read the printed figures
proc ::burlix::ngspice::figures {text names} {
    set result {}
    foreach line [split $text \n] {
        if {![regexp {^\s*([^\s=]+)} $line -> name]} continue
        if {$name ni $names} continue
        if {![regexp {^\s*[^\s=]+\s*=\s*(\S+)(?:\s+(?:at|from|to)=\s*\S+)*\s*$} $line -> value]} {
            error "burlix: garbled line '[string trim $line]'"
        }
        if {![finite $value]} {
            error "burlix: $name is not a number in '[string trim $line]'"
        }
        if {[dict exists $result $name]} {
            error "burlix: $name is printed twice"
        }
        dict set result $name [expr {double($value)}]
    }
    foreach name $names {
        if {![dict exists $result $name]} {
            error "burlix: the run printed no value for $name"
        }
    }
    return $result
}

# Read the printed figures of a log, naming the log in every refusal
proc ::burlix::ngspice::log_figures {path names {hint ""}} {
    set text [::burlix::read_text $path $hint]
    if {[catch {figures $text $names} message]} {
        error "$message (in $path)"
    }
    return $message
}

# Drop every .end and write one last, because xschem ends each netlist with
# .end, which would stop ngspice in the middle of the deck.
proc ::burlix::ngspice::deck {title header parts} {
    set lines [list "* $title" $header]
    foreach part $parts {
        foreach line [split $part \n] {
            if {[regexp -nocase {^\s*\.end\s*$} $line]} continue
            lappend lines $line
        }
    }
    lappend lines .end
    return [join $lines \n]
}

# Read a wrdata file
proc ::burlix::ngspice::read_wrdata {path columns {named 0}} {
    if {![file readable $path]} {
        error "burlix: the run wrote no $path"
    }
    set lines [split [string trim [::burlix::read_text $path]] \n]
    if {$named} {
        set lines [lrange $lines 1 end]
    }
    set rows {}
    foreach line $lines {
        set row [regexp -inline -all {\S+} $line]
        if {[llength $row] != $columns} {
            error "burlix: $path has a row of [llength $row] values, not $columns"
        }
        foreach value $row {
            if {![finite $value]} {
                error "burlix: $path holds '$value', which is not a number"
            }
        }
        lappend rows $row
    }
    if {[llength $rows] == 0} {
        error "burlix: $path holds no rows"
    }
    return $rows
}

# Check for a finite number, because Tcl also reads NaN and Inf as doubles.
proc ::burlix::ngspice::finite {value} {
    return [expr {[string is double -strict $value] && ![string match -nocase *nan* $value]
        && ![string match -nocase *inf* $value]}]
}
