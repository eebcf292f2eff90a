# Parallel calls

namespace eval ::burlix::parallel {}

# Count the cores this process may use
#
# Leave out the OpenMP settings, which nproc honours and which every run
# sets to one thread.
proc ::burlix::parallel::cores {} {
    if {[info exists ::env(BURLIX_CORES)]} {
        set cores $::env(BURLIX_CORES)
    } elseif {[catch {exec env -u OMP_NUM_THREADS -u OMP_THREAD_LIMIT nproc} cores]} {
        set cores 1
    }
    if {![string is integer -strict $cores] || $cores < 1} {
        error "burlix: BURLIX_CORES is '$cores', not a whole number of 1 or more"
    }
    return $cores
}

# Evaluate calls of the loaded design, one process per core
#
# Each call runs in a fresh tclsh that loads the design, and its result is
# written to a file of its own, so that a call prints what it likes. Return
# the results in the order of the calls, and refuse the first call that
# failed by its folder and the first line of its output.
proc ::burlix::parallel::map {calls folder} {
    if {![dict exists $::burlix::design::loaded path]} {
        error "burlix: no design is loaded to run calls of"
    }
    set path [dict get $::burlix::design::loaded path]
    file delete -force $folder
    file mkdir $folder
    set root [file normalize [pwd]]
    set waiting {}
    set index 0
    foreach call $calls {
        set script [file join $folder call-$index.tcl]
        ::burlix::write_text $script [join [list \
            [list lappend auto_path $root] "package require burlix" [list cd $root] \
            [list ::burlix::design::load $path] "set result \[$call\]" \
            "[list ::burlix::write_text [file join $folder result-$index.tcl]] \$result"] \n]
        lappend waiting $index
        incr index
    }

    # Keep one call running on each core
    variable running {}
    variable outputs
    array unset outputs
    set cores [cores]
    while {[llength $waiting] || [dict size $running]} {
        while {[llength $waiting] && [dict size $running] < $cores} {
            set index [lindex $waiting 0]
            set waiting [lrange $waiting 1 end]
            set channel [open "|[info nameofexecutable] [file join $folder call-$index.tcl] 2>@1" r]
            fconfigure $channel -blocking 0
            dict set running $channel $index
            set outputs($index) ""
            fileevent $channel readable [list ::burlix::parallel::collect $channel $folder]
        }
        vwait ::burlix::parallel::running
    }

    # Gather the results in order
    set results {}
    for {set index 0} {$index < [llength $calls]} {incr index} {
        set result [file join $folder result-$index.tcl]
        if {![file readable $result]} {
            set message [lindex [split [string trim $outputs($index)] \n] 0]
            error "burlix: the call '[lindex $calls $index]' failed in $folder: $message"
        }
        lappend results [::burlix::read_text $result]
    }
    return $results
}

# Read a running call's output until it ends
proc ::burlix::parallel::collect {channel folder} {
    variable running
    variable outputs
    set index [dict get $running $channel]
    append outputs($index) [read $channel]
    if {![eof $channel]} return
    fconfigure $channel -blocking 1
    catch {close $channel}
    ::burlix::write_text [file join $folder output-$index.log] $outputs($index)
    set running [dict remove $running $channel]
}
