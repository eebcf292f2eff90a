# Design loading, views and benches

namespace eval ::burlix::design {
    variable loaded {}

    # Test each kind of size
    variable kinds {length positive count whole volts positive}
}

# Load a design file
proc ::burlix::design::load {path} {
    variable loaded
    if {![file readable $path]} {
        error "burlix: design file $path can't be read"
    }
    set name [file rootname [file tail $path]]
    set space ::$name
    catch {namespace delete $space}
    if {[catch {uplevel #0 [list source $path]} message options]} {
        error "burlix: [where [dict get $options -errorinfo] $path]: $message"
    }
    if {![namespace exists $space]} {
        error "burlix: $path defines no namespace $space"
    }

    # Read what the design declares
    foreach variable {limits sizes kinds} {
        if {![info exists ${space}::$variable]} {
            error "burlix: $path sets no '$variable'"
        }
    }
    foreach command {cells benches} {
        if {[info commands ${space}::$command] eq ""} {
            error "burlix: $path defines no proc '$command'"
        }
    }
    set limits [set ${space}::limits]
    set kit [::burlix::kit::limits_kit $limits]
    ::burlix::kit::use $kit
    dict for {part sizes} [set ${space}::sizes] {
        if {![dict exists [set ${space}::kinds] $part]} {
            error "burlix: $path gives no kinds for the $part sizes"
        }
        check_sizes $path $part $sizes [dict get [set ${space}::kinds] $part]
    }

    # Build the cells and benches
    set folder [file dirname $path]
    set design [dict create path $path name $name namespace $space folder $folder \
        files [sources $folder] kit $kit limits $limits]
    foreach command {cells benches} {
        if {[catch {${space}::$command} value options]} {
            error "burlix: [where [dict get $options -errorinfo] $path]: $value"
        }
        dict set design $command $value
    }
    set commands {}
    if {[info exists ${space}::commands]} {
        set commands [set ${space}::commands]
    }
    dict set design commands $commands
    set loaded $design
    return $design
}

# List a design's Tcl files, those of its cells' folders too
proc ::burlix::design::sources {folder} {
    set files [glob -nocomplain -directory $folder *.tcl]
    foreach inner [glob -nocomplain -directory $folder -type d *] {
        lappend files {*}[sources $inner]
    }
    return [lsort $files]
}

# Locate a design file error
proc ::burlix::design::where {info path} {
    set lines [split $info \n]
    for {set k 0} {$k < [llength $lines]} {incr k} {
        if {![regexp {^    \(file "([^"]+)" line (\d+)\)$} [lindex $lines $k] -> file line]} continue

        # Add the line within a namespace eval block, because Tcl gives it apart
        # from the block's own line.
        for {set j [expr {$k - 1}]} {$j >= 0} {incr j -1} {
            set context [lindex $lines $j]
            if {![regexp {^    \(.*\)$} $context]} continue
            if {[regexp {^    \(in namespace eval "[^"]*" script line (\d+)\)$} $context -> inner]} {
                set line [expr {$line + $inner - 1}]
            }
            break
        }
        return "[relative $file]:$line"
    }
    return $path
}

proc ::burlix::design::relative {path} {
    set here [file normalize [pwd]]
    set full [file normalize $path]
    if {[string first $here/ $full] == 0} {
        return [string range $full [string length $here/] end]
    }
    return $path
}

# Check the sizes by name
proc ::burlix::design::check_sizes {path part sizes rules} {
    variable kinds
    dict for {key kind} $rules {
        if {![dict exists $kinds $kind]} {
            error "burlix: $path gives the $part size $key an unknown kind '$kind'"
        }
        if {![dict exists $sizes $key]} {
            error "burlix: the $part sizes of $path have no $key"
        }
        set value [dict get $sizes $key]
        if {![::burlix::is_decimal $value] || $value <= 0} {
            error "burlix: the $part size $key is '$value' in $path, not a positive number"
        }
        if {[dict get $kinds $kind] eq "whole" && ![string is integer -strict $value]} {
            error "burlix: the $part size $key is '$value' in $path, not a whole count"
        }
    }
    dict for {key value} $sizes {
        if {![dict exists $rules $key]} {
            error "burlix: the $part sizes of $path hold $key, which has no kind"
        }
    }
}

# Refuse a stale built file
proc ::burlix::design::fresh {path {hint "make views rebuilds it"}} {
    variable loaded
    if {![file readable $path]} {
        error "burlix: $path is missing ($hint)"
    }
    if {![dict exists $loaded files]} {
        error "burlix: no design is loaded to compare $path with"
    }
    set built [file mtime $path]
    foreach source [dict get $loaded files] {
        if {[file mtime $source] > $built} {
            error "burlix: $path is older than $source, so it is stale ($hint)"
        }
    }
    return $path
}

# Get a bench's corner parameters
proc ::burlix::design::bench_params {design name corner} {
    set bench [dict get $design benches $name]
    if {![dict exists $bench params]} {
        return {}
    }
    return [{*}[dict get $bench params] $corner]
}

proc ::burlix::design::banner {design name} {
    return "$name, generated by bin/burlix views from the files in [dict get $design folder]. Edit those, not this file."
}

# Write the design's views
proc ::burlix::design::write_views {design folder} {
    set written {}
    set symbols {}
    dict for {name cell} [dict get $design cells] {
        set title [banner $design $name]
        set ports [dict get $cell ports]
        ::burlix::schematic::write_schematic [file join $folder xschem $name.sch] \
            $title $ports [dict get $cell devices]
        dict set symbols $name [::burlix::schematic::write_symbol \
            [file join $folder xschem $name.sym] $title $ports]
        lappend written xschem/$name.sch xschem/$name.sym
    }
    dict for {name bench} [dict get $design benches] {
        set cell [dict get $bench cell]
        set instance [list x1 $cell.sym [dict get $symbols $cell] [dict get $bench pins]]
        ::burlix::schematic::write_schematic [file join $folder bench $name.sch] \
            [banner $design $name] {} [dict get $bench sources] [list $instance]
        lappend written bench/$name.sch
    }
    return $written
}

# Netlist the written views
proc ::burlix::design::netlist {design views folder} {
    set written {}
    set library [file join $views xschem]
    foreach name [dict keys [dict get $design cells]] {
        lappend written [::burlix::schematic::netlist \
            [file join $library $name.sch] $folder [list $library] 1]
    }
    foreach name [dict keys [dict get $design benches]] {
        lappend written [::burlix::schematic::netlist \
            [file join $views bench $name.sch] $folder [list $library] 0]
    }
    return $written
}

# Run a bench without CACE
proc ::burlix::design::run_bench {design name corner_name {runs build/runs} {overrides {}}} {
    set benches [dict get $design benches]
    if {![dict exists $benches $name]} {
        error "burlix: no bench named '$name'"
    }
    set bench [dict get $benches $name]
    set corner [::burlix::kit::corner [::burlix::kit::corners [dict get $design limits]] $corner_name]

    # Read the deck's parts
    set parts {}
    set netlist [fresh build/netlist/$name.spice]
    foreach path [list $netlist [dict get $bench control]] {
        lappend parts [::burlix::read_text $path]
    }

    # Set the corner and parameters
    set header [::burlix::kit::header $corner]
    set params [dict merge [bench_params $design $name $corner_name] $overrides]
    dict for {param value} $params {
        append header "\n.param $param=$value"
    }
    set deck [::burlix::ngspice::deck "$name at $corner_name" $header $parts]
    return [::burlix::ngspice::run [file join $runs $name-$corner_name] $deck \
        [dict get $bench figures] [dict get $design kit]]
}
