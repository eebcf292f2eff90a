# Device tables

namespace eval ::burlix::table {
    variable devices {sg13_lv_nmos sg13_lv_pmos}
    variable lengths {0.13 0.15 0.2 0.3 0.4 0.5 0.7 1 1.5 2 3 5 7 10 15 20 30 50}
    variable drains {0.1 0.2 0.3 0.4 0.5 0.6 0.7 0.8 0.9 1.0 1.1 1.2}
    variable vgs_step 0.005
    variable vgs_max 1.2
    variable width 1.0

    # Add the overlap capacitances (cgsol, cgdol) to cgg, cgs and cgd, because
    # the model leaves them out and fT and the gate load must match an AC run.
    variable recorded {id gm gds cgg cgs cgd vth cgsol cgdol}
    variable derived {gm_id gm_gds ft id_w d2id}
    variable columns {l vds vgs id gm gds cgg cgs cgd vth gm_id gm_gds ft id_w d2id}

    # Interpolate these logarithmically
    variable logarithmic {id gm gds cgg id_w ft}
}

proc ::burlix::table::file_name {folder device corner} {
    return [file join $folder ${device}_$corner.tsv]
}

# Sweep a device into a table file
#
# Give every length its own instance in one deck, because changing l with
# alterparam between runs left the length unchanged.
proc ::burlix::table::characterise {device corner folder {runs build/runs}} {
    variable devices
    variable lengths
    variable drains
    variable vgs_step
    variable vgs_max
    variable width
    variable recorded

    if {$device ni $devices} {
        error "burlix: no table for device '$device' (known: [join $devices {, }])"
    }
    set pmos [string match *pmos $device]
    set rail [dict get $corner vdd]
    if {$rail < $vgs_max} {
        error "burlix: corner [dict get $corner name] has a supply below the swept $vgs_max V"
    }

    # Write the deck
    set lines [list [::burlix::kit::header $corner $rail]]
    lappend lines ".options reltol=1e-6 abstol=1e-13 vntol=1e-9"
    if {$pmos} {
        lappend lines "vs s 0 $rail" "vd d 0 [expr {$rail - [lindex $drains 0]}]" "vg g 0 $rail"
        set source s
    } else {
        lappend lines "vd d 0 [lindex $drains 0]" "vg g 0 0"
        set source 0
    }
    set vectors {}
    foreach l $lengths index [lsearch -all $lengths *] {
        lappend lines "XM$index d g $source $source $device w=${width}u l=${l}u ng=1 m=1"
        foreach quantity $recorded {
            lappend vectors "@n.xm$index.n$device\[[expr {$quantity eq "id" ? "ids" : $quantity}]\]"
        }
    }
    set first [lindex $drains 0]
    set last [lindex $drains end]
    set drain_step [expr {[lindex $drains 1] - $first}]
    if {$pmos} {
        set sweep "dc vg $rail [expr {$rail - $vgs_max}] -$vgs_step vd [expr {$rail - $first}] [expr {$rail - $last}] -$drain_step"
    } else {
        set sweep "dc vg 0 $vgs_max $vgs_step vd $first $last $drain_step"
    }
    lappend lines .control "save v(g) $vectors" $sweep \
        "set wr_singlescale" "set wr_vecnames" "option numdgt=12" \
        "wrdata sweep.txt $vectors" "let points = length(v(g))" "echo points = \$&points" .endc
    set title "table $device [dict get $corner name]"
    set deck [::burlix::ngspice::deck $title "" [list [join $lines \n]]]

    # Run it in its own folder
    set run [file join $runs table-$device-[dict get $corner name]]
    set points [expr {[llength $lengths] * [llength $drains] * [vgs_count]}]
    set figures [::burlix::ngspice::run $run $deck {points}]
    if {[dict get $figures points] != [llength $drains] * [vgs_count]} {
        error "burlix: $run swept [dict get $figures points] points, not [expr {[llength $drains] * [vgs_count]}]"
    }
    set rows [::burlix::ngspice::read_wrdata [file join $run sweep.txt] [expr {1 + [llength $vectors]}] 1]

    # Split and write the curves
    set curves {}
    set count [vgs_count]
    foreach l $lengths index [lsearch -all $lengths *] {
        foreach vds $drains block [lsearch -all $drains *] {
            set curve {}
            set offset [expr {1 + $index * [llength $recorded]}]
            for {set k 0} {$k < $count} {incr k} {
                set row [lindex $rows [expr {$block * $count + $k}]]
                lassign [lrange $row $offset [expr {$offset + [llength $recorded] - 1}]] \
                    id gm gds cgg cgs cgd vth cgsol cgdol
                lappend curve [list [expr {abs($id) / $width}] [expr {abs($gm) / $width}] \
                    [expr {abs($gds) / $width}] [expr {($cgg + $cgsol + $cgdol) / $width}] \
                    [expr {($cgs + $cgsol) / $width}] [expr {($cgd + $cgdol) / $width}] [expr {abs($vth)}]]
            }
            dict set curves $l $vds [derive $curve]
        }
    }
    file mkdir $folder
    set path [file_name $folder $device [dict get $corner name]]
    write_table $path $device $corner $curves
    return $path
}

proc ::burlix::table::vgs_count {} {
    variable vgs_step
    variable vgs_max
    return [expr {int(round($vgs_max / $vgs_step)) + 1}]
}


# Derive the ratios of one curve
#
# Take d2Id/dVg2 as the central difference of the model's gm, because it is
# far smoother than a second difference of the current.
proc ::burlix::table::derive {curve} {
    variable vgs_step
    set count [llength $curve]
    set result {}
    for {set k 0} {$k < $count} {incr k} {
        lassign [lindex $curve $k] id gm gds cgg cgs cgd vth
        set below [expr {max($k - 1, 0)}]
        set above [expr {min($k + 1, $count - 1)}]
        set gm_below [lindex $curve $below 1]
        set gm_above [lindex $curve $above 1]
        set d2id [expr {($gm_above - $gm_below) / (($above - $below) * $vgs_step)}]
        set gm_id [expr {$id > 0 ? $gm / $id : 0.0}]
        set gm_gds [expr {$gds > 0 ? $gm / $gds : 0.0}]
        set ft [expr {$cgg > 0 ? $gm / (2 * acos(-1) * $cgg) : 0.0}]
        lappend result [list $id $gm $gds $cgg $cgs $cgd $vth $gm_id $gm_gds $ft $id $d2id]
    }
    return $result
}

proc ::burlix::table::write_table {path device corner curves} {
    variable lengths
    variable drains
    variable vgs_step
    variable vgs_max
    variable width
    variable columns

    set channel [open $path w]
    puts $channel "# burlix device table"
    puts $channel "# device $device"
    puts $channel "# corner [dict get $corner name]"
    puts $channel "# process [dict get $corner process]"
    puts $channel "# temp [dict get $corner temp]"
    puts $channel "# width_um $width"
    puts $channel "# lengths_um $lengths"
    puts $channel "# vds_v $drains"
    puts $channel "# vgs_v 0 $vgs_max $vgs_step"
    puts $channel [join $columns \t]
    set count [vgs_count]
    set pattern "%s\t%s\t%.3f[string repeat \t%.8e [expr {[llength $columns] - 3}]]"
    foreach l $lengths {
        foreach vds $drains {
            set curve [dict get $curves $l $vds]
            set rows {}
            for {set k 0} {$k < $count} {incr k} {
                lappend rows [format $pattern $l $vds [expr {$k * $vgs_step}] {*}[lindex $curve $k]]
            }
            puts $channel [join $rows \n]
        }
    }
    puts $channel "# end"
    close $channel
}

# Read a table file
proc ::burlix::table::load {path} {
    variable columns
    variable loaded
    if {![file readable $path]} {
        error "burlix: table $path is missing"
    }
    set stamp [list [file normalize $path] [file mtime $path] [file size $path]]
    if {[info exists loaded] && [dict exists $loaded $stamp]} {
        return [dict get $loaded $stamp]
    }
    set channel [open $path]
    set lines [split [read $channel] \n]
    close $channel

    set header {}
    set number 0
    set data {}
    set ended 0
    foreach line $lines {
        incr number
        if {$line eq ""} continue
        if {$ended} {
            error "burlix: $path:$number: text after the end line"
        }
        if {$line eq "# end"} {
            set ended 1
            continue
        }
        if {[regexp {^# (\S+) (.*)$} $line -> key value]} {
            dict set header $key $value
            continue
        }
        if {[string match "#*" $line]} continue
        if {![dict exists $header names]} {
            if {[split $line \t] ne $columns} {
                error "burlix: $path:$number: unexpected columns '$line'"
            }
            dict set header names $columns
            continue
        }
        set row [split $line \t]
        if {[llength $row] != [llength $columns]} {
            error "burlix: $path:$number: garbled row"
        }
        foreach value $row {
            if {![string is double -strict $value]} {
                error "burlix: $path:$number: '$value' is not a number"
            }
        }
        lappend data $row
    }
    if {!$ended} {
        error "burlix: $path has no end line, so it is truncated"
    }
    foreach key {device corner temp width_um lengths_um vds_v vgs_v names} {
        if {![dict exists $header $key]} {
            error "burlix: $path has no '$key' in its header"
        }
    }

    # Index the curves
    lassign [dict get $header vgs_v] vgs_first vgs_last vgs_step
    set count [expr {int(round(($vgs_last - $vgs_first) / $vgs_step)) + 1}]
    set lengths [dict get $header lengths_um]
    set drains [dict get $header vds_v]
    set expected [expr {[llength $lengths] * [llength $drains] * $count}]
    if {[llength $data] != $expected} {
        error "burlix: $path has [llength $data] rows, not $expected"
    }
    set table [dict create path $path device [dict get $header device] \
        corner [dict get $header corner] temp [dict get $header temp] \
        lengths $lengths drains $drains vgs_step $vgs_step vgs_last $vgs_last count $count]
    set index 0
    foreach l $lengths {
        foreach vds $drains {
            set curve {}
            for {set k 0} {$k < $count} {incr k} {
                set row [lindex $data $index]
                incr index
                set want [list $l $vds [expr {$k * $vgs_step}]]
                foreach got [lrange $row 0 2] value $want {
                    if {abs($got - $value) > 1e-9} {
                        error "burlix: $path: row $index is at [lrange $row 0 2], not $want"
                    }
                }
                lappend curve [lrange $row 3 end]
            }
            dict set table curves $l $vds $curve
        }
    }
    dict set loaded $stamp $table
    return $table
}

# Bracket a table value
proc ::burlix::table::bracket {points value what} {
    set first [lindex $points 0]
    set last [lindex $points end]
    if {$value < $first - 1e-12 || $value > $last + 1e-12} {
        error "burlix: $what $value lies outside the table ($first to $last)"
    }
    for {set i 0} {$i < [llength $points] - 1} {incr i} {
        if {$value <= [lindex $points [expr {$i + 1}]] + 1e-12} {
            return $i
        }
    }
    return [expr {[llength $points] - 2}]
}

proc ::burlix::table::column {quantity} {
    variable columns
    set index [lsearch -exact [lrange $columns 3 end] $quantity]
    if {$index < 0} {
        error "burlix: no quantity '$quantity' in a table"
    }
    return $index
}

# Interpolate between two points
proc ::burlix::table::blend {quantity a b fraction} {
    variable logarithmic
    if {$quantity in $logarithmic && $a > 0 && $b > 0} {
        return [expr {exp(log($a) + $fraction * (log($b) - log($a)))}]
    }
    return [expr {$a + $fraction * ($b - $a)}]
}

# Interpolate along one curve
proc ::burlix::table::on_curve {table quantity l vds vgs} {
    set column [column $quantity]
    set curve [dict get $table curves $l $vds]
    set step [dict get $table vgs_step]
    set k [expr {min(int(floor($vgs / $step + 1e-9)), [dict get $table count] - 2)}]
    set fraction [expr {($vgs - $k * $step) / $step}]
    return [blend $quantity [lindex $curve $k $column] [lindex $curve [expr {$k + 1}] $column] $fraction]
}

# Interpolate across the drain voltages
#
# The table holds twelve drain voltages 0.1 V apart, because gds falls
# steeply through the knee of saturation. With only 0.2, 0.6 and 1.0 V a
# PMOS lookup of gds at 0.4 V read 18 % high.
proc ::burlix::table::at_length {table quantity l vds vgs} {
    variable logarithmic
    set drains [dict get $table drains]
    set i [bracket $drains $vds "VDS"]
    if {[llength $drains] < 3} {
        error "burlix: [dict get $table path] has fewer than three drain voltages"
    }
    set start [expr {min(max($i - 1, 0), [llength $drains] - 3)}]
    set points [lrange $drains $start [expr {$start + 2}]]
    set values {}
    foreach drain $points {
        lappend values [on_curve $table $quantity $l $drain $vgs]
    }
    set scaled [expr {$quantity in $logarithmic && [tcl::mathfunc::min {*}$values] > 0}]
    lassign $points x0 x1 x2
    lassign [expr {$scaled ? [lmap value $values {expr {log($value)}}] : $values}] y0 y1 y2
    set result [expr {$y0 * ($vds - $x1) * ($vds - $x2) / (($x0 - $x1) * ($x0 - $x2))
        + $y1 * ($vds - $x0) * ($vds - $x2) / (($x1 - $x0) * ($x1 - $x2))
        + $y2 * ($vds - $x0) * ($vds - $x1) / (($x2 - $x0) * ($x2 - $x1))}]
    return [expr {$scaled ? exp($result) : $result}]
}

# Look up a quantity
proc ::burlix::table::lookup {table quantity l vds vgs} {
    set l [::burlix::decimal L $l]
    set vds [::burlix::decimal VDS $vds]
    set vgs [::burlix::decimal VGS $vgs]
    bracket [dict get $table drains] $vds "VDS"
    bracket [list 0 [dict get $table vgs_last]] $vgs "VGS"

    # Form ratios from their parts
    switch -- $quantity {
        gm_id  { return [expr {[lookup $table gm $l $vds $vgs] / [lookup $table id $l $vds $vgs]}] }
        gm_gds { return [expr {[lookup $table gm $l $vds $vgs] / [lookup $table gds $l $vds $vgs]}] }
        ft     { return [expr {[lookup $table gm $l $vds $vgs] / (2 * acos(-1) * [lookup $table cgg $l $vds $vgs])}] }
    }
    set lengths [dict get $table lengths]
    set i [bracket $lengths $l "L"]
    set a [lindex $lengths $i]
    set b [lindex $lengths [expr {$i + 1}]]
    set low [at_length $table $quantity $a $vds $vgs]
    set high [at_length $table $quantity $b $vds $vgs]
    set fraction [expr {(log($l) - log($a)) / (log($b) - log($a))}]
    return [blend $quantity $low $high $fraction]
}

# Find the gm/ID range
proc ::burlix::table::gmid_range {table l vds} {
    set values [gmid_curve $table $l $vds]
    set least [lindex $values 0]
    set greatest $least
    foreach value $values {
        if {$value < $least} { set least $value }
        if {$value > $greatest} { set greatest $value }
    }
    return [list $least $greatest]
}

proc ::burlix::table::gmid_curve {table l vds} {
    set values {}
    set step [dict get $table vgs_step]
    for {set k 0} {$k < [dict get $table count]} {incr k} {
        lappend values [lookup $table gm_id $l $vds [expr {$k * $step}]]
    }
    return $values
}

# Find the gate voltage of a gm/ID
#
# Search down from strong inversion and take the first crossing, because
# leakage makes gm/ID fall again at the lowest gate voltages.
proc ::burlix::table::vgs_at_gmid {table l vds gmid} {
    set gmid [::burlix::decimal gm/ID $gmid]
    set values [gmid_curve $table $l $vds]
    set step [dict get $table vgs_step]
    for {set k [expr {[llength $values] - 1}]} {$k > 0} {incr k -1} {
        set high [lindex $values $k]
        set low [lindex $values [expr {$k - 1}]]
        if {($high - $gmid) * ($low - $gmid) <= 0 && $high != $low} {
            return [expr {($k - ($gmid - $high) / ($low - $high)) * $step}]
        }
    }
    lassign [gmid_range $table $l $vds] least greatest
    error "burlix: gm/ID $gmid is not reached at L = $l um (the table spans [format %.2f $least] to [format %.2f $greatest])"
}

# Look up at a gm/ID
proc ::burlix::table::lookup_gmid {table quantity l vds gmid} {
    return [lookup $table $quantity $l $vds [vgs_at_gmid $table $l $vds $gmid]]
}
