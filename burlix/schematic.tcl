# xschem schematic and symbol writer

namespace eval ::burlix::schematic {
    variable version {v {xschem version=3.4.6 file_version=1.2}}

    # Map device kinds to symbols
    variable symbols {
        nmos     {sg13g2_pr/sg13_lv_nmos.sym {d {20 -30} g {-20 0} s {20 30} b {20 0}}}
        pmos     {sg13g2_pr/sg13_lv_pmos.sym {d {20 30} g {-20 0} s {20 -30} b {20 0}}}
        rppd     {sg13g2_pr/rppd.sym {p {0 -30} m {0 30}}}
        cap_cmim {sg13g2_pr/cap_cmim.sym {c0 {0 -30} c1 {0 30}}}
        vsource  {vsource.sym {p {0 -30} m {0 30}}}
        isource  {isource.sym {p {0 -30} m {0 30}}}
        capa     {capa.sym {p {0 -30} m {0 30}}}
    }

    # Set the drawing pitch
    variable pitch 200
    variable pin_step 40
}

# Format a size in metres
proc ::burlix::schematic::metres {microns} {
    return [format %.6ge-6 $microns]
}

# Refuse a non-positive size
proc ::burlix::schematic::positive {name params keys {counts {}}} {
    foreach key [concat $keys $counts] {
        if {![dict exists $params $key]} {
            error "burlix: $name has no $key"
        }
        set value [dict get $params $key]
        if {![::burlix::ngspice::finite $value] || $value <= 0} {
            error "burlix: $name has $key = $value, which is not a positive size"
        }
        if {$key in $counts && ![string is integer -strict $value]} {
            error "burlix: $name has $key = $value, which is not a whole count"
        }
    }
}

# Build a device's attributes
proc ::burlix::schematic::attributes {name kind params} {
    switch -- $kind {
        nmos - pmos { positive $name $params {w l} ng }
        rppd { positive $name $params {w l} }
        cap_cmim { positive $name $params {w l} m }
    }
    switch -- $kind {
        nmos - pmos {
            set model [expr {$kind eq "nmos" ? "sg13_lv_nmos" : "sg13_lv_pmos"}]
            return "name=$name l=[dict get $params l]u w=[dict get $params w]u ng=[dict get $params ng] m=1 model=$model spiceprefix=X"
        }
        rppd {
            return "name=$name w=[metres [dict get $params w]] l=[metres [dict get $params l]] model=rppd body=[dict get $params body] spiceprefix=X b=0 m=1"
        }
        cap_cmim {
            return "name=$name model=cap_cmim w=[metres [dict get $params w]] l=[metres [dict get $params l]] m=[dict get $params m] spiceprefix=X"
        }
        vsource - isource - capa {
            set value [string map {\{ \\\{ \} \\\}} [dict get $params value]]
            return "name=$name value=\"$value\""
        }
        default {
            error "burlix: unknown device kind '$kind' for $name"
        }
    }
}

# Label a pin's net
proc ::burlix::schematic::label {x y net index side} {
    set flip [expr {$side eq "right" ? 1 : 0}]
    return "C {lab_pin.sym} $x $y 0 $flip {name=l$index lab=$net}"
}

# Write a schematic
proc ::burlix::schematic::write_schematic {path title ports devices {instances {}}} {
    variable version
    variable symbols
    variable pitch
    variable pin_step

    set lines [list $version G\ {} K\ {} V\ {} S\ {} E\ {}]
    lappend lines "T {$title} -400 -260 0 0 0.4 0.4 {}"

    # Place ports in a column
    set y -200
    set index 0
    foreach {port direction} $ports {
        set symbol [dict get {in ipin.sym out opin.sym inout iopin.sym} $direction]
        lappend lines "C {$symbol} -400 $y 0 0 {name=p[incr index] lab=$port}"
        incr y $pin_step
    }

    # Join nets by labels rather than wires, so that a change of size never
    # moves a connection.
    set x 0
    set labels 0
    foreach device $devices {
        lassign $device name kind pins params
        if {![dict exists $symbols $kind]} {
            error "burlix: no symbol for device kind '$kind'"
        }
        lassign [dict get $symbols $kind] symbol offsets
        lappend lines "C {$symbol} $x 0 0 0 {[attributes $name $kind $params]}"
        foreach {pin net} $pins {
            if {![dict exists $offsets $pin]} {
                error "burlix: $name has no pin '$pin'"
            }
            lassign [dict get $offsets $pin] dx dy
            set side [expr {$dx > 0 ? "right" : "left"}]
            lappend lines [label [expr {$x + $dx}] $dy $net [incr labels] $side]
        }
        incr x $pitch
    }

    # Place the subcircuit instances
    foreach instance $instances {
        lassign $instance name symbol pin_positions pins
        lappend lines "C {$symbol} $x 0 0 0 {name=$name}"
        foreach {pin net} $pins {
            lassign [dict get $pin_positions $pin] dx dy
            set side [expr {$dx > 0 ? "right" : "left"}]
            lappend lines [label [expr {$x + $dx}] $dy $net [incr labels] $side]
        }
        incr x [expr {2 * $pitch}]
    }
    ::burlix::write_text $path "[join $lines \n]\n"
}

# Lay out a symbol's pins
proc ::burlix::schematic::symbol_pins {ports} {
    variable pin_step
    set left {}
    set right {}
    foreach {port direction} $ports {
        if {$direction eq "out"} { lappend right $port } else { lappend left $port }
    }
    set rows [expr {max([llength $left], [llength $right])}]
    set top [expr {-($rows - 1) * $pin_step / 2}]
    set positions {}
    set y $top
    foreach port $left { dict set positions $port [list -80 $y]; incr y $pin_step }
    set y $top
    foreach port $right { dict set positions $port [list 80 $y]; incr y $pin_step }
    return [list $positions $rows $top]
}

# Write a cell symbol
proc ::burlix::schematic::write_symbol {path title ports} {
    variable version
    variable pin_step
    lassign [symbol_pins $ports] positions rows top
    set half [expr {($rows - 1) * $pin_step / 2 + 30}]

    set lines [list $version G\ {}]
    lappend lines "K {type=subcircuit\nformat=\"@name @pinlist @symname\"\ntemplate=\"name=x1\"\n}"
    lappend lines V\ {} S\ {} E\ {}
    lappend lines "L 4 -60 -$half 60 -$half {}" "L 4 60 -$half 60 $half {}"
    lappend lines "L 4 60 $half -60 $half {}" "L 4 -60 $half -60 -$half {}"
    foreach {port direction} $ports {
        lassign [dict get $positions $port] x y
        set inner [expr {$x < 0 ? -60 : 60}]
        set text_x [expr {$x < 0 ? -55 : 55}]
        set flip [expr {$x < 0 ? 0 : 1}]
        lappend lines "L 4 $x $y $inner $y {}"
        lappend lines [format {B 5 %g %g %g %g {name=%s dir=%s}} \
            [expr {$x - 2.5}] [expr {$y - 2.5}] [expr {$x + 2.5}] [expr {$y + 2.5}] $port $direction]
        lappend lines "T {$port} $text_x [expr {$y - 6}] 0 $flip 0.2 0.2 {}"
    }
    lappend lines "T {@symname} -60 [expr {-$half - 25}] 0 0 0.3 0.3 {}"
    lappend lines "T {@name} -60 [expr {$half + 5}] 0 0 0.3 0.3 {}"
    lappend lines "T {$title} -60 [expr {$half + 30}] 0 0 0.15 0.15 {}"
    ::burlix::write_text $path "[join $lines \n]\n"
    return $positions
}


# Netlist a schematic with xschem
#
# Make ~/.xschem and keep the undo buffer in memory, because xschem runs that
# start together otherwise exit without a netlist. PDK is set because the
# kit's xschemrc reads it.
proc ::burlix::schematic::netlist {schematic outdir libraries {subckt 1}} {
    if {![file readable $schematic]} {
        error "burlix: schematic $schematic is missing"
    }
    if {[auto_execok xschem] eq ""} {
        error "burlix: xschem is not installed"
    }
    set kit [::burlix::kit::active]
    set rcfile [file join [::burlix::kit::root $kit] libs.tech xschem xschemrc]
    file mkdir [file join $::env(HOME) .xschem]
    file mkdir $outdir
    set path {}
    foreach library $libraries { append path ":[file normalize $library]" }
    set setup "set undo_type memory; set top_is_subckt $subckt; append XSCHEM_LIBRARY_PATH $path"
    set name [file rootname [file tail $schematic]]
    set output [file join $outdir $name.spice]
    set log [file join $outdir $name.xschem.log]
    file delete $output $log

    set saved [array get ::env]
    set ::env(PDK) $kit
    set status [catch {exec xschem -n -s -q -x -l [file normalize $log] --rcfile $rcfile \
            --tcl $setup -o [file normalize $outdir] [file normalize $schematic] 2>@1} message]
    array unset ::env
    array set ::env $saved

    set report ""
    if {[file readable $log]} {
        set channel [open $log]
        set report [read $channel]
        close $channel
    }
    if {[regexp -line {^.*(?:[Ee]rror|not found).*$} $report line]} {
        error "burlix: xschem reports '$line' for $schematic"
    }
    if {$status} {
        error "burlix: xschem failed on $schematic: $message"
    }
    if {![file exists $output] || [file size $output] == 0} {
        error "burlix: xschem wrote no netlist for $schematic: $message"
    }
    set channel [open $output]
    set text [read $channel]
    close $channel
    if {[regexp -line {^.*(?:IS MISSING|ERROR).*$} $text line]} {
        error "burlix: xschem netlist of $schematic has an error: [string trim $line]"
    }
    return $output
}
