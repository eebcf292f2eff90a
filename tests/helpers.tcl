# Helpers shared by the suites

# Copy the parts of the project that bin/burlix reads
#
# cp -a keeps the times of the built files, so that a copy is as fresh or
# as stale as the tree it came from.
proc project_copy {name} {
    set folder [file normalize [file join build tests copies $name]]
    file delete -force $folder
    file mkdir $folder/build
    foreach part {bin burlix design signoff bench layout} {
        exec cp -a $part $folder/$part
    }
    foreach part {netlist design} {
        exec cp -a build/$part $folder/build/$part
    }
    return $folder
}

# Replace one exact text in a file of a copy, refusing a text that is absent
proc copy_edit {folder path old new} {
    set file [file join $folder $path]
    set text [::burlix::read_text $file]
    if {[string first $old $text] < 0} {
        error "tests: '$old' is not in $path"
    }
    set channel [open $file w]
    puts -nonewline $channel [string map [list $old $new] $text]
    close $channel
}

# Make a file of a copy newer than every built file
proc copy_touch {folder path} {
    file mtime [file join $folder $path] [expr {[clock seconds] + 100}]
}

# Run bin/burlix of a folder and return its exit status and output
proc burlix_run {folder args} {
    set status [catch {exec tclsh [file join $folder bin burlix] {*}$args 2>@1} output options]
    regsub {\n?child process exited abnormally$} $output {} output
    set code 0
    if {$status} {
        set error [dict get $options -errorcode]
        if {[lindex $error 0] ne "CHILDSTATUS"} {
            error "tests: bin/burlix did not run: $output"
        }
        set code [lindex $error 2]
    }
    puts "tests: burlix [join $args] -> $code: [lindex [split [string trim $output] \n] end]"
    return [list $code $output]
}

# Tell whether a run failed with the expected message
proc refused {result pattern} {
    lassign $result code output
    return [list [expr {$code != 0}] [string match $pattern $output]]
}
