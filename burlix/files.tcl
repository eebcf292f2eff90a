# File helpers

namespace eval ::burlix {}

# Read a whole text file, saying which file is missing
proc ::burlix::read_text {path {hint ""}} {
    if {![file readable $path]} {
        error "burlix: $path is missing$hint"
    }
    set channel [open $path]
    set text [read $channel]
    close $channel
    return $text
}

# Write a whole text file, making its folder first
proc ::burlix::write_text {path text} {
    file mkdir [file dirname $path]
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
}
