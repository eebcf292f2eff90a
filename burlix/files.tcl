# File and value helpers

namespace eval ::burlix {}

# Read a whole text file
proc ::burlix::read_text {path {hint ""}} {
    if {![file readable $path]} {
        error "burlix: $path is missing$hint"
    }
    set channel [open $path]
    set text [read $channel]
    close $channel
    return $text
}

# Write a whole text file
proc ::burlix::write_text {path text} {
    file mkdir [file dirname $path]
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
}

# Accept plain decimal notation only, because Tcl's own test takes 0x10 as 16
# and NaN or Inf as doubles.
proc ::burlix::decimal {name value} {
    if {![is_decimal $value]} {
        error "burlix: $name '$value' is not a decimal number"
    }
    return [expr {double($value)}]
}

proc ::burlix::is_decimal {value} {
    return [regexp {^[+-]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][+-]?[0-9]+)?$} $value]
}

# Fingerprint files and settings
#
# Drop the comment lines of a SPICE netlist, because xschem writes the
# schematic's absolute path into the first one, which differs between clones.
proc ::burlix::digest {paths {settings ""}} {
    set text ""
    foreach path $paths {
        set body [read_text $path]
        if {[string match *.spice $path]} {
            set body [regsub -all -line {^\*.*$} $body {}]
        }
        append text "== $path\n$body\n"
    }
    append text "== settings\n$settings\n"
    return [format %08x [zlib crc32 $text]]
}
