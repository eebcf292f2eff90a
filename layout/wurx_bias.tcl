# wurx bias layout

set root [file dirname [file dirname [file normalize [info script]]]]
foreach cell {detector bias} {
    foreach part {sizes cell} {
        source [file join $root design wurx $cell $part.tcl]
    }
}
set outdir [file join $root build layout]
file mkdir $outdir

set cell_name wurx_bias
source [file join $root layout magic.tcl]

set cell [::wurx::bias::cell $::wurx::bias::sizes]
set ports [dict keys [dict get $cell ports]]
set labelled {pg gs ga x gn su tc}

# Space the channel tracks and the spines
set track_pitch 0.52
set half_track 0.13
set spine_pitch 0.5

# Draw a via2 with metal2 and metal3 landings along y
proc via2 {x y} {
    rect m2 [expr {$x - 0.11}] [expr {$y - 0.145}] [expr {$x + 0.11}] [expr {$y + 0.145}]
    rect m3 [expr {$x - 0.1}] [expr {$y - 0.145}] [expr {$x + 0.1}] [expr {$y + 0.145}]
    rect via2 [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
}

# Lead a column out over the rows above it on metal3
proc escape {x y exit landing} {
    via2 $x $y
    rect m3 [expr {$x - 0.1}] $y [expr {$x + 0.1}] [expr {$landing + 0.1}]
    rect m3 [expr {min($x, $exit) - 0.1}] [expr {$landing - 0.1}] [expr {max($x, $exit) + 0.1}] [expr {$landing + 0.1}]
    via2 $exit $landing
    riser $exit [expr {$landing - 0.4}] [expr {$landing + 0.3}]
    return $exit
}

proc riser {x y1 y2} {
    rect m2 [expr {$x - 0.11}] $y1 [expr {$x + 0.11}] $y2
}

# Gather the transistors into series stacks
# Segments are told apart by their inner nets name_k, so no list of stack
# names is needed.
proc stacks {devices} {
    set segments [dict create]
    foreach entry $devices {
        lassign $entry name kind pins values
        if {$kind ni {nmos pmos}} {
            continue
        }
        set base $name
        set index 1
        foreach {pin offset} {s 0 d 1} {
            if {[regexp {^(.+)_([1-9]\d*)$} [dict get $pins $pin] -> prefix number]
                    && "[string toupper $prefix][expr {$number + $offset}]" eq $name} {
                set base [string toupper $prefix]
                set index [expr {$number + $offset}]
            }
        }
        dict set segments $base $index $entry
    }
    set found [dict create]
    dict for {base parts} $segments {
        set count [dict size $parts]
        for {set index 1} {$index <= $count} {incr index} {
            if {![dict exists $parts $index]} {
                error "the stack $base has no segment $index"
            }
            lassign [dict get $parts $index] name kind pins values
            set fingers [dict get $values ng]
            set size [dict create kind $kind gate [dict get $pins g] body [dict get $pins b] \
                l [dict get $values l] fingers $fingers w [snap [expr {[dict get $values w] / $fingers}]]]
            if {$index == 1} {
                set stack $size
                set nets [list [dict get $pins d]]
            } elseif {$size ne $stack || [dict get $pins d] ne [lindex $nets end]} {
                error "$name does not continue the stack $base"
            }
            lappend nets [dict get $pins s]
        }
        dict set stack nets $nets
        dict set found $base $stack
    }
    return $found
}

# List the diffusion nets of a stack drawn in one row
# The fingers walk from one end of the stack to the other and back.
proc zigzag {nets from fingers} {
    set last [expr {[llength $nets] - 1}]
    set index [expr {$from eq "drain" ? 0 : $last}]
    set step [expr {$index == 0 ? 1 : -1}]
    set regions [list [lindex $nets $index]]
    for {set gate 0} {$gate < $fingers * $last} {incr gate} {
        incr index $step
        lappend regions [lindex $nets $index]
        if {$index == 0 || $index == $last} {
            set step [expr {-$step}]
        }
    }
    return $regions
}

# Repeat one row of a stack, every column joined through all rows
proc parallel {nets rows fingers} {
    set row [zigzag $nets [expr {$fingers % 2 ? "drain" : "source"}] $fingers]
    set joins {}
    for {set index 0} {$index < $rows - 1} {incr index} {
        for {set column 0} {$column < [llength $row]} {incr column} {
            lappend joins [list $column $index]
        }
    }
    return [list [lrepeat $rows $row] $joins]
}

# Fold a single-finger stack into rows that turn at alternate ends
# The stack starts at the left of the top row. Rows are listed from the
# bottom, and each join names a column and the lower of its two rows.
proc fold {nets per_row} {
    set count [expr {([llength $nets] - 1) / $per_row}]
    set rows {}
    set joins {}
    for {set turn 0} {$turn < $count} {incr turn} {
        set part [lrange $nets [expr {$turn * $per_row}] [expr {($turn + 1) * $per_row}]]
        if {$turn % 2} {
            set part [lreverse $part]
        }
        set rows [linsert $rows 0 $part]
        if {$turn < $count - 1} {
            lappend joins [list [expr {$turn % 2 ? 0 : $per_row}] [expr {$count - 2 - $turn}]]
        }
    }
    return [list $rows $joins]
}

# Choose the divisor of count whose rows come nearest the target width
proc nearest {count pitch target {strict 1}} {
    set best ""
    for {set per_row 1} {$per_row <= $count} {incr per_row} {
        set miss [expr {abs(log($per_row * $pitch / $target))}]
        if {$count % $per_row} {
            if {$strict} continue
            set miss [expr {$miss + 0.3}]
        }
        if {$best eq "" || $miss < $best_miss} {
            set best $per_row
            set best_miss $miss
        }
    }
    return $best
}

proc block {name stack layout} {
    lassign $layout rows joins
    return [dict merge $stack [dict create name $name rows $rows joins $joins]]
}

# Guess the finger pitch of a stack before it is drawn
proc pitch {stack} {
    return [expr {[dict get $stack l] + ([dict get $stack w] < 0.3 ? 0.44 : 0.38)}]
}

# Shape a stack into one or two blocks
# Long single-finger stacks fold, and the segments left over go into a row
# of their own at the start, so that the ring net ends the fold at the bottom.
proc shape {base stack target} {
    set name [string tolower $base]
    set nets [dict get $stack nets]
    set segments [expr {[llength $nets] - 1}]
    set fingers [dict get $stack fingers]
    set pitch [pitch $stack]
    if {$fingers > 1} {
        set per_row [expr {$segments == 1 ? [nearest $fingers $pitch $target] : 1}]
        return [list [block $name $stack [parallel $nets [expr {$fingers / $per_row}] $per_row]]]
    }
    if {$segments * $pitch <= 1.5 * $target} {
        return [list [block $name $stack [parallel $nets 1 1]]]
    }
    if {[lindex $nets 0] eq [dict get $stack body]} {
        set nets [lreverse $nets]
    }
    set per_row [nearest $segments $pitch $target 0]
    set head [expr {$segments % $per_row}]
    set blocks {}
    if {$head} {
        lappend blocks [block ${name}_head $stack [parallel [lrange $nets 0 $head] 1 1]]
    }
    lappend blocks [block $name $stack [fold [lrange $nets $head end] $per_row]]
    return $blocks
}

# Split the rows of a block into pieces that one metal2 riser joins
proc pieces {block} {
    set rows [dict get $block rows]
    set columns [llength [lindex $rows 0]]
    for {set row 0} {$row < [llength $rows]} {incr row} {
        for {set column 0} {$column < $columns} {incr column} {
            set owner($row,$column) [list $row $column]
        }
    }
    foreach join [dict get $block joins] {
        lassign $join column row
        set upper [expr {$row + 1}]
        set from $owner($upper,$column)
        foreach key [array names owner] {
            if {$owner($key) eq $from} {
                set owner($key) $owner($row,$column)
            }
        }
    }
    set found [dict create]
    foreach key [lsort -dictionary [array names owner]] {
        lassign [split $key ,] row column
        dict lappend found $owner($key) $row
    }
    set pieces {}
    dict for {key members} $found {
        lassign $key row column
        set members [lsort -integer $members]
        lappend pieces [dict create net [lindex $rows $row $column] column $column \
            bottom [lindex $members 0] top [lindex $members end]]
    }
    return $pieces
}

# Draw a block above the ones drawn so far and measure it
# A lone finger keeps its gate contacts to 80 % of the gate, so that its
# drain and source pads can grow to the metal1 minimum area (M1.d) without
# coming near them (M1.b).
proc generate {block y} {
    set name [dict get $block name]
    set rows [dict get $block rows]
    set count [llength $rows]
    set nf [expr {[llength [lindex $rows 0]] - 1}]
    set w [dict get $block w]
    set l [dict get $block l]
    set joined [expr {$nf > 1 || $l < 1 || $count > 1}]
    set options [list guard 1 topc 1 botc 1 poverlap 1 viagate 0 conn_gates $joined]
    if {!$joined} {
        lappend options polycov 80
    }

    # Move the gate contacts of a lone narrow row out by the dogbone's overhang
    # The kit does so only when rows share their contacts, and otherwise
    # leaves 0.12 um between the gate contacts and the pads (M1.b).
    if {$joined && $count == 1 && $w < 0.3} {
        lappend options gate_to_polycont 0.3
    }

    # Give short narrow fingers two contact columns
    # Their pads can't grow past the joined gate contacts, and the second
    # column brings them up to the metal1 minimum area instead.
    set wide_pads [expr {$l < 1 && $w < 0.44}]
    if {$wide_pads} {
        if {$w < 0.3} {
            error "[dict get $block name] is too narrow for its length to take two contact columns"
        }
        lappend options ccols 2
    }
    box values 0 $y 0 $y
    magic::gencell sg13g2::sg13_lv_[dict get $block kind] $name w $w l $l nf $nf m $count {*}$options
    lassign [bounds $name] x1 y1 x2 y2

    # Read the first two columns and rows
    if {$count == 1} {
        set first [expr {$nf == 1 ? "D" : "D0"}]
        set second [expr {$nf == 1 ? "S" : "S1"}]
    } else {
        set first [expr {$nf == 1 ? "D0" : "D0_0"}]
        set second [expr {$nf == 1 ? "S0" : "S1_0"}]
    }
    lassign [spot $name $first] x0 y0
    set pitch [expr {[lindex [spot $name $second] 0] - $x0}]
    set row_pitch 0
    if {$count > 1} {
        set row_pitch [expr {[lindex [spot $name [expr {$nf == 1 ? "D1" : "D0_1"}]] 1] - $y0}]
    }
    set gate_rise [expr {[lindex [spot $name G] 1] - $y0}]
    return [dict merge $block [dict create nf $nf joined $joined wide_pads $wide_pads width [expr {$x2 - $x1}] height [expr {$y2 - $y1}] \
        column [expr {$x0 - $x1}] row [expr {$y0 - $y1}] pitch $pitch row_pitch $row_pitch gate_rise $gate_rise \
        origin [list $x1 $y1]]]
}

# Find where a piece leaves its block, relative to the block
# A piece below the top row escapes on metal3 and comes up a quarter pitch
# inside its column, clear of the column's own riser in the top row.
proc exit_x {block piece} {
    set x [expr {[dict get $block column] + [dict get $piece column] * [dict get $block pitch]}]
    if {[dict get $piece top] < [llength [dict get $block rows]] - 1} {
        set inward [expr {[dict get $piece column] == 0 ? 1 : -1}]
        set x [expr {$x + $inward * 0.25 * [dict get $block pitch]}]
    }
    return $x
}

# Gather the pins and metal3 spans of a block
# Each pin is {net column exit}. Under another block every pin rises on
# metal3 straight from its column or gate, so only blocks without escapes
# can go there.
proc features {block external} {
    set ring [dict get $block body]
    set top_row [expr {[llength [dict get $block rows]] - 1}]
    set pins {}
    set spans {}
    set stackable 1
    foreach piece [dict get $block pieces] {
        set net [dict get $piece net]
        set x [expr {[dict get $block column] + [dict get $piece column] * [dict get $block pitch]}]
        set inner [expr {[dict get $piece top] < $top_row}]
        if {$net eq $ring} {
            if {[dict get $piece bottom] > 0 && $inner} {
                set stackable 0
                lappend spans [list $x [exit_x $block $piece]]
            }
        } elseif {[dict exists $external $net]} {
            set exit [exit_x $block $piece]
            lappend pins [list $net $x $exit]
            if {$inner} {
                set stackable 0
                lappend spans [list $x $exit]
            }
        }
    }
    set x [expr {[dict get $block column] + 0.5 * [dict get $block pitch]}]
    lappend pins [list [dict get $block gate] $x $x]
    return [dict create pins $pins spans $spans stackable $stackable]
}

proc slot_height {blocks members} {
    set height 0
    foreach name $members {
        set height [expr {$height + [dict get $blocks $name height]}]
    }
    return $height
}

proc slot_width {blocks members shifts} {
    set width 0
    foreach name $members shift $shifts {
        set width [expr {max($width, [dict get $blocks $name width] + $shift)}]
    }
    return $width
}

proc shelf_width {blocks slots} {
    set width 0
    foreach slot $slots {
        set width [expr {$width + [slot_width $blocks {*}$slot]}]
    }
    return $width
}

# Find a place for the metal1 that ties the rings of two stacked blocks
# The columns' ring ties leave metal1 pads on both rings, so the tie either
# lines up with a column or keeps 0.5 um from every column (M1.b).
proc bridge_x {lower lower_x upper upper_x} {
    set columns {}
    set low -1e6
    set high 1e6
    foreach block [list $lower $upper] bx [list $lower_x $upper_x] {
        set low [expr {max($low, $bx + 0.46)}]
        set high [expr {min($high, $bx + [dict get $block width] - 0.46)}]
        for {set column 0} {$column <= [dict get $block nf]} {incr column} {
            lappend columns [expr {$bx + [dict get $block column] + $column * [dict get $block pitch]}]
        }
    }
    set candidates [concat $columns [list $low $high]]
    for {set x $low} {$x < $high} {set x [expr {$x + 0.01}]} {
        lappend candidates $x
    }
    foreach x $candidates {
        if {$x < $low || $x > $high} {
            continue
        }
        set clear 1
        foreach column $columns {
            set apart [expr {abs($x - $column)}]
            if {$apart > 0.005 && $apart < 0.5} {
                set clear 0
                break
            }
        }
        if {$clear} {
            return $x
        }
    }
    return ""
}

# Shift the blocks under the top of a slot until no two pins rise closer than 0.44 um
# Returns the shift of every block from the bottom, or nothing when the
# slot can't be stacked so.
proc arrange {blocks members} {
    set features [dict get $blocks [lindex $members end] features]
    set taken {}
    foreach pin [dict get $features pins] {
        lappend taken [list [lindex $pin 2] [lindex $pin 2]]
    }
    lappend taken {*}[dict get $features spans]
    set shifts [list 0.0]
    set above [dict get $blocks [lindex $members end]]
    foreach name [lreverse [lrange $members 0 end-1]] {
        set features [dict get $blocks $name features]
        if {![dict get $features stackable]} {
            return ""
        }
        set found ""
        for {set step 0} {$step <= 80 && $found eq ""} {incr step} {
            set shift [expr {$step * 0.05}]
            set clear 1
            foreach pin [dict get $features pins] {
                set x [expr {[lindex $pin 1] + $shift}]
                foreach span $taken {
                    lassign $span a b
                    if {$x > min($a, $b) - 0.435 && $x < max($a, $b) + 0.435} {
                        set clear 0
                    }
                }
            }
            if {$clear && [bridge_x [dict get $blocks $name] $shift $above [lindex $shifts 0]] ne ""} {
                set found $shift
            }
        }
        if {$found eq ""} {
            return ""
        }
        set above [dict get $blocks $name]
        foreach pin [dict get $features pins] {
            set x [expr {[lindex $pin 1] + $found}]
            lappend taken [list $x $x]
        }
        set shifts [linsert $shifts 0 $found]
    }
    return $shifts
}

# Pack the blocks of one kind into shelves, tallest first
# A block goes onto the slot that it leaves the least height over, or else
# into a slot or a shelf of its own.
proc pack {blocks names width} {
    set order [lsort -command [list apply {{blocks a b} {
        set high [dict get $blocks $a height]
        set low [dict get $blocks $b height]
        if {$high != $low} {
            return [expr {$high < $low ? 1 : -1}]
        }
        return [string compare $a $b]
    }} $blocks] $names]
    set shelves {}
    set heights {}
    foreach name $order {
        set tall [dict get $blocks $name height]
        set best ""
        set shelf -1
        foreach slots $shelves height $heights {
            incr shelf
            for {set index 0} {$index < [llength $slots]} {incr index} {
                lassign [lindex $slots $index] members shifts
                set spare [expr {$height - [slot_height $blocks $members] - $tall}]
                if {$spare < -1e-6 || ($best ne "" && $spare >= [lindex $best 0])} {
                    continue
                }
                foreach candidate [list [concat $members [list $name]] [concat [list $name] $members]] {
                    set arranged [arrange $blocks $candidate]
                    if {$arranged eq ""} {
                        continue
                    }
                    set grown [expr {[shelf_width $blocks $slots] - [slot_width $blocks $members $shifts]
                        + [slot_width $blocks $candidate $arranged]}]
                    if {$grown <= $width + 1e-6} {
                        set best [list $spare $shelf $index $candidate $arranged]
                        break
                    }
                }
            }
            set spare [expr {$height - $tall}]
            if {($best eq "" || $spare < [lindex $best 0])
                    && [shelf_width $blocks $slots] + [dict get $blocks $name width] <= $width + 1e-6} {
                set best [list $spare $shelf [llength $slots] [list $name] [list 0.0]]
            }
        }
        if {$best eq ""} {
            lappend shelves [list [list [list $name] [list 0.0]]]
            lappend heights $tall
        } else {
            lassign $best spare shelf index members shifts
            set slots [lindex $shelves $shelf]
            lset slots $index [list $members $shifts]
            lset shelves $shelf $slots
        }
    }
    return $shelves
}

# Set out the blocks of every shelf and list the pins that reach its channel
# Positions are relative to the shelf's lower left corner.
proc set_out {blocks shelves} {
    set found {}
    foreach slots $shelves {
        set x 0
        set places [dict create]
        set pins {}
        set height 0
        foreach slot $slots {
            lassign $slot members shifts
            set y 0
            foreach name $members shift $shifts {
                set block [dict get $blocks $name]
                dict set places $name [list [expr {$x + $shift}] $y [expr {$name eq [lindex $members end]}]]
                foreach pin [dict get $block features pins] {
                    lassign $pin net column exit
                    set rise [expr {$name eq [lindex $members end] ? $exit : $column}]
                    lappend pins [list $net [expr {$x + $shift + $rise}]]
                }
                set y [expr {$y + [dict get $block height]}]
            }
            set height [expr {max($height, $y)}]
            set x [expr {$x + [slot_width $blocks $members $shifts]}]
        }
        lappend found [dict create places $places pins $pins width $x height $height slots $slots]
    }
    return $found
}

# Assign channel tracks to {net low high} intervals by the left-edge rule
proc tracks {intervals} {
    set ends {}
    set found [dict create]
    foreach interval [lsort -real -index 1 $intervals] {
        lassign $interval net low high
        set index 0
        while {$index < [llength $ends] && [lindex $ends $index] + 0.6 > $low} {
            incr index
        }
        if {$index == [llength $ends]} {
            lappend ends $high
        } else {
            lset ends $index $high
        }
        dict set found $net $index
    }
    return $found
}

# Lay out the channels and spines for one set of shelves
proc route_plan {shelves} {
    global ports
    set width 0
    set spread [dict create]
    set index 0
    foreach shelf $shelves {
        set width [expr {max($width, [dict get $shelf width])}]
        foreach pin [dict get $shelf pins] {
            lassign $pin net x
            dict lappend spread $net [list $index $x]
        }
        incr index
    }

    # Send a net to a spine when it joins channels, a rail or the capacitor
    set sides [dict create vss left vdd right tc left]
    dict for {net found} $spread {
        set used [lsort -unique [lmap entry $found {lindex $entry 0}]]
        if {[llength $used] > 1 || $net in {vss vdd tc}} {
            set mean [expr {[tcl::mathop::+ {*}[lmap entry $found {lindex $entry 1}]] / [llength $found]}]
            dict set sides $net [expr {$net in {vss tc} || $mean < $width / 2.0 ? "left" : "right"}]
        }
    }

    # Pack each channel
    set plans {}
    set edges [dict create]
    foreach shelf $shelves {
        set nets [dict create]
        foreach pin [dict get $shelf pins] {
            lassign $pin net x
            dict lappend nets $net $x
        }
        set intervals {}
        dict for {net xs} $nets {
            set low [expr {[tcl::mathfunc::min {*}$xs] - 0.15}]
            set high [expr {[tcl::mathfunc::max {*}$xs] + 0.15}]
            set side ""
            if {[dict exists $sides $net]} {
                set side [dict get $sides $net]
            } elseif {$net in $ports && ![dict exists $edges $net]} {
                set side [expr {$low < $width - $high ? "left" : "right"}]
            }
            if {$net in $ports && $net ni {vdd vss} && ![dict exists $edges $net]} {
                dict set edges $net [list [llength $plans] $side]
            }
            if {$side eq "left"} {
                set low -1e6
            } elseif {$side eq "right"} {
                set high 1e6
            }
            lappend intervals [list $net $low $high]
        }
        set assigned [tracks $intervals]
        set count [expr {[dict size $assigned] ? [tcl::mathfunc::max {*}[dict values $assigned]] + 1 : 0}]
        lappend plans [dict create tracks $assigned count $count]
    }
    return [dict create channels $plans sides $sides edges $edges width $width]
}

# Measure the cell that a plan would make
proc outline {shelves plan} {
    global track_pitch spine_pitch
    set height 0
    foreach shelf $shelves channel [dict get $plan channels] {
        set height [expr {$height + [dict get $shelf height] + 0.27 + [dict get $channel count] * $track_pitch}]
    }
    set width [expr {[dict get $plan width] + 2.4 + [dict size [dict get $plan sides]] * $spine_pitch}]
    return [list $width $height]
}

# Draw the inside of a block and return its pins as {net x y}
# The pins of a block under another one rise on metal3 to the landing over
# the slot's top block.
proc wire_block {block external on_top landing} {
    lassign [dict get $block at] bx by
    set rows [dict get $block rows]
    set top_row [expr {[llength $rows] - 1}]
    set x0 [expr {$bx + [dict get $block column]}]
    set y0 [expr {$by + [dict get $block row]}]
    set pitch [dict get $block pitch]
    set row_pitch [dict get $block row_pitch]
    set ring_bottom [expr {$by + 0.28}]
    set ring_top [expr {$by + [dict get $block height] - 0.28}]
    set ring [dict get $block body]
    set single [expr {[llength $rows] == 1}]

    # Fill the drain and source pads up to the metal minimum areas (M1.d, M2.d)
    # Pads under a joined gate contact can only grow along the row.
    set joined_rows {}
    foreach join [dict get $block joins] {
        lassign $join column row
        lappend joined_rows $column,$row $column,[expr {$row + 1}]
    }
    for {set row 0} {$row <= $top_row} {incr row} {
        set y [expr {$y0 + $row * $row_pitch}]
        for {set column 0} {$column <= [dict get $block nf]} {incr column} {
            set x [expr {$x0 + $column * $pitch}]
            if {[dict get $block w] < 0.44 && ![dict get $block wide_pads]} {
                if {[dict get $block joined]} {
                    rect m1 [expr {$x - 0.23}] [expr {$y - 0.105}] [expr {$x + 0.23}] [expr {$y + 0.105}]
                } else {
                    rect m1 [expr {$x - 0.15}] [expr {$y - 0.16}] [expr {$x + 0.15}] [expr {$y + 0.16}]
                }
            }
            if {$single} {
                rect m2 [expr {$x - 0.1}] [expr {$y - 0.37}] [expr {$x + 0.1}] [expr {$y + 0.37}]
            } elseif {"$column,$row" ni $joined_rows} {
                rect m2 [expr {$x - 0.15}] [expr {$y - 0.25}] [expr {$x + 0.15}] [expr {$y + 0.25}]
            }
        }
    }

    # Join the rows
    foreach join [dict get $block joins] {
        lassign $join column row
        set x [expr {$x0 + $column * $pitch}]
        set y [expr {$y0 + $row * $row_pitch}]
        riser $x [expr {$y - 0.145}] [expr {$y + $row_pitch + 0.145}]
    }

    # Bring every piece to its ring or towards its channel
    set pins {}
    foreach piece [dict get $block pieces] {
        set net [dict get $piece net]
        set x [expr {$x0 + [dict get $piece column] * $pitch}]
        set low [expr {$y0 + [dict get $piece bottom] * $row_pitch}]
        set high [expr {$y0 + [dict get $piece top] * $row_pitch}]
        set exit [expr {$bx + [exit_x $block $piece]}]
        if {$net eq $ring} {
            if {[dict get $piece bottom] == 0} {
                ring_tap $x $low $ring_bottom below
            } elseif {[dict get $piece top] == $top_row} {
                ring_tap $x $high $ring_top above
            } else {
                ring_tap [escape $x $high $exit $landing] $landing $ring_top above
            }
        } elseif {[dict exists $external $net]} {
            if {!$on_top} {
                lappend pins [list $net [escape $x $high $x $landing] $landing]
            } elseif {[dict get $piece top] == $top_row} {
                lappend pins [list $net $x $high]
            } else {
                lappend pins [list $net [escape $x $high $exit $landing] $landing]
            }
        }
    }

    # Take the gate from the contact over the top row
    set x [expr {$x0 + 0.5 * $pitch}]
    set y [expr {$y0 + $top_row * $row_pitch + [dict get $block gate_rise]}]
    via1 $x $y
    if {$on_top} {
        lappend pins [list [dict get $block gate] $x $y]
    } else {
        riser $x $y [expr {$y + 0.55}]
        lappend pins [list [dict get $block gate] [escape $x [expr {$y + 0.25}] $x $landing] $landing]
    }
    return $pins
}

proc build {} {
    global cell ports labelled outdir track_pitch half_track spine_pitch

    # Read the cell
    set devices [dict get $cell devices]
    set found [stacks $devices]
    set cap ""
    foreach entry $devices {
        if {[lindex $entry 1] eq "cap_cmim"} {
            if {$cap ne ""} {
                error "the bias cell has more than one capacitor"
            }
            set cap $entry
        }
    }
    if {$cap eq ""} {
        error "the bias cell has no timer capacitor"
    }
    lassign $cap cap_name cap_kind cap_pins cap_values
    if {[dict get $cap_pins c1] ne "vss" || [dict get $cap_pins c0] ne "tc"} {
        error "the timer capacitor must sit between tc and vss"
    }
    set rings [dict create nmos vss pmos vdd]
    dict for {base stack} $found {
        if {[dict get $stack body] ne [dict get $rings [dict get $stack kind]]} {
            error "$base has its body on [dict get $stack body], not on the ring net"
        }
    }

    # Shape the stacks into blocks as wide as the widest mirror stack of their kind
    set targets [dict create nmos 32.0 pmos 32.0]
    set mirrors [dict create]
    dict for {base stack} $found {
        set segments [expr {[llength [dict get $stack nets]] - 1}]
        if {$segments > 1 && [dict get $stack fingers] > 1} {
            set width [expr {$segments * [pitch $stack]}]
            set kind [dict get $stack kind]
            if {![dict exists $mirrors $kind] || $width > [dict get $mirrors $kind]} {
                dict set mirrors $kind $width
            }
        }
    }
    set targets [dict merge $targets $mirrors]
    set blocks [dict create]
    dict for {base stack} $found {
        foreach block [shape $base $stack [dict get $targets [dict get $stack kind]]] {
            dict set blocks [dict get $block name] $block
        }
    }
    say "read [llength $devices] devices into [dict size $found] stacks and [dict size $blocks] blocks"

    # Start from an empty top cell
    if {[file exists wurx_bias.mag]} {
        error "a stale wurx_bias.mag in [pwd] would replace the drawn cell"
    }
    cellname create wurx_bias
    load wurx_bias

    # Draw every block apart from the others and measure it
    # Magic refuses to place a cell over an exact copy of itself.
    set y 0.0
    dict for {name block} $blocks {
        dict set blocks $name [generate $block $y]
        dict set blocks $name pieces [pieces [dict get $blocks $name]]
        set y [snap [expr {$y + [dict get $blocks $name height] + 5.0}]]
    }

    # Find the nets that leave their piece
    set terminals [dict create]
    foreach net [concat $ports $labelled] {
        dict set terminals $net 2
    }
    dict incr terminals tc
    dict incr terminals vss
    dict for {name block} $blocks {
        dict incr terminals [dict get $block gate]
        foreach piece [dict get $block pieces] {
            dict incr terminals [dict get $piece net]
        }
    }
    set external [dict create]
    dict for {net count} $terminals {
        if {$count > 1} {
            dict set external $net 1
        }
    }
    set kinds [dict create nmos {} pmos {}]
    set widest 0
    set total 0
    dict for {name block} $blocks {
        dict set blocks $name features [features $block $external]
        dict lappend kinds [dict get $block kind] $name
        set widest [expr {max($widest, [dict get $block width])}]
        set total [expr {$total + [dict get $block width]}]
    }

    # Choose the shelf width that gives the least area
    # The capacitor lies over the blocks, so it only sets a least size.
    set side [expr {[dict get $cap_values w] + 2.0}]
    set best ""
    for {set step 0} {$step <= 60} {incr step} {
        set width [expr {$widest + $step * ($total - $widest) / 60.0}]
        set shelves [set_out $blocks [concat [pack $blocks [dict get $kinds nmos] $width] \
            [pack $blocks [dict get $kinds pmos] $width]]]
        set plan [route_plan $shelves]
        lassign [outline $shelves $plan] cell_width cell_height
        set cell_height [expr {max($cell_height, [dict get $cap_values l] + 5.0)}]
        set cell_width [expr {max($cell_width, $side)}]
        set area [expr {$cell_width * $cell_height}]
        if {max($cell_width, $cell_height) > 2.0 * min($cell_width, $cell_height)} {
            set area [expr {$area * 1.5}]
        }
        if {$best eq "" || $area < $best_area} {
            set best [list $shelves $plan]
            set best_area $area
        }
    }
    lassign $best shelves plan
    set sides [dict get $plan sides]
    say "packing [dict size $blocks] blocks into [llength $shelves] shelves of [format %.1f [dict get $plan width]] um"

    # Place the spines
    # The capacitor's top plate reaches its stack over the first left spine,
    # so tc takes that one and the margin leaves room for the plate's edge.
    set left [lsort [dict keys [dict filter $sides value left]]]
    set right [lsort [dict keys [dict filter $sides value right]]]
    set left [concat tc [lsearch -all -inline -not -exact $left tc]]
    set cell_x1 0.0
    set x [expr {$cell_x1 + 1.62}]
    foreach net $left {
        set spine($net) $x
        set x [expr {$x + $spine_pitch}]
    }
    set shelf_x1 [expr {$x + 0.2}]
    set x [expr {$shelf_x1 + [dict get $plan width] + 0.45}]
    foreach net $right {
        set spine($net) $x
        set x [expr {$x + $spine_pitch}]
    }
    set cell_x2 [expr {$x + 0.35}]

    # Place the shelves from the bottom, each with its channel above
    say "placing blocks"
    set y 0.0
    set cell_y1 $y
    set rails {}
    set pmos_y1 ""
    set index 0
    foreach shelf $shelves channel [dict get $plan channels] {
        dict for {name place} [dict get $shelf places] {
            lassign $place dx dy on_top
            set block [dict get $blocks $name]
            lassign [dict get $block origin] ox oy
            set bx [snap [expr {$shelf_x1 + $dx}]]
            set by [snap [expr {$y + $dy}]]
            shift $name [expr {$bx - $ox}] [expr {$by - $oy}]
            dict set blocks $name at [list $bx $by]
            dict set blocks $name shelf $index
            dict set blocks $name on_top $on_top
        }
        set kind [dict get $blocks [lindex [dict keys [dict get $shelf places]] 0] kind]
        if {$kind eq "pmos" && $pmos_y1 eq ""} {
            set pmos_y1 $y
        }
        lappend rails [list [dict get $rings $kind] [expr {$y + 0.46}] [expr {$shelf_x1 + [dict get $shelf width] - 0.38}]]
        set top [expr {$y + [dict get $shelf height]}]
        set channel_y($index) [expr {$top + 0.12}]
        set plans($index) $channel
        set y [expr {[dict get $channel count] ? $channel_y($index) + ([dict get $channel count] - 1) * $track_pitch + 0.27 : $top}]
        incr index
    }
    set cell_y2 $y

    # Draw the inside of every block and tie stacked rings together
    say "routing blocks"
    set pins {}
    foreach shelf $shelves {
        foreach slot [dict get $shelf slots] {
            set members [lindex $slot 0]
            set top [dict get $blocks [lindex $members end]]
            set landing [expr {[lindex [dict get $top at] 1] + [dict get $top height] - 0.03}]
            set below ""
            foreach name $members {
                set block [dict get $blocks $name]
                foreach pin [wire_block $block $external [dict get $block on_top] $landing] {
                    lappend pins [list [dict get $block shelf] {*}$pin]
                }
                if {$below ne ""} {
                    set x [bridge_x $below [lindex [dict get $below at] 0] $block [lindex [dict get $block at] 0]]
                    set y [lindex [dict get $block at] 1]
                    rect m1 [expr {$x - 0.15}] [expr {$y - 0.54}] [expr {$x + 0.15}] [expr {$y + 0.54}]
                }
                set below $block
            }
        }
    }

    # Draw the channels
    say "routing channels"
    set reach [dict create]
    foreach pin $pins {
        lassign $pin shelf net x y
        set track_y [expr {$channel_y($shelf) + [dict get $plans($shelf) tracks $net] * $track_pitch}]
        riser $x $y [expr {$track_y + 0.15}]
        via1 $x $track_y
        dict lappend reach $shelf,$net $x
    }
    set spans [dict create]
    set edges [dict get $plan edges]
    dict for {key xs} $reach {
        lassign [split $key ,] shelf net
        set track_y [expr {$channel_y($shelf) + [dict get $plans($shelf) tracks $net] * $track_pitch}]
        set x1 [expr {[tcl::mathfunc::min {*}$xs] - 0.15}]
        set x2 [expr {[tcl::mathfunc::max {*}$xs] + 0.15}]
        if {[info exists spine($net)]} {
            set x1 [expr {min($x1, $spine($net) - 0.15)}]
            set x2 [expr {max($x2, $spine($net) + 0.15)}]
            via1 $spine($net) $track_y
            dict lappend spans $net $track_y
        }
        if {[dict exists $edges $net] && [lindex [dict get $edges $net] 0] == $shelf} {
            if {[lindex [dict get $edges $net] 1] eq "left"} {
                set x1 $cell_x1
                label_port $net $cell_x1 [expr {$track_y - $half_track}] [expr {$cell_x1 + 0.4}] [expr {$track_y + $half_track}]
            } else {
                set x2 $cell_x2
                label_port $net [expr {$cell_x2 - 0.4}] [expr {$track_y - $half_track}] $cell_x2 [expr {$track_y + $half_track}]
            }
        }
        rect m1 $x1 [expr {$track_y - $half_track}] $x2 [expr {$track_y + $half_track}]
        if {$net in $labelled && ![info exists named($net)]} {
            set x [snap [expr {([tcl::mathfunc::min {*}$xs] + [tcl::mathfunc::max {*}$xs]) / 2.0}]]
            box values $x [snap $track_y] $x [snap $track_y]
            label $net c m1
            set named($net) 1
        }
    }

    # Draw the rails and tie them to their spines
    set labelled_rail [dict create]
    foreach rail $rails {
        lassign $rail net y x2
        set x1 [expr {$shelf_x1 + 0.38}]
        if {[dict get $sides $net] eq "left"} {
            set x1 [expr {$spine($net) - 0.15}]
        } else {
            set x2 [expr {max($x2, $spine($net) + 0.15)}]
        }
        if {![dict exists $labelled_rail $net]} {
            dict set labelled_rail $net 1
            if {[dict get $sides $net] eq "left"} {
                set x1 $cell_x1
                label_port $net $cell_x1 [expr {$y - 0.08}] [expr {$cell_x1 + 0.4}] [expr {$y + 0.08}]
            } else {
                set x2 $cell_x2
                label_port $net [expr {$cell_x2 - 0.4}] [expr {$y - 0.08}] $cell_x2 [expr {$y + 0.08}]
            }
        }
        rect m1 $x1 [expr {$y - 0.08}] $x2 [expr {$y + 0.08}]
        via1 $spine($net) $y
        dict lappend spans $net $y
    }

    # Place the timer capacitor over the lower left corner
    # Its top plate reaches up to a via stack on the tc spine, 1.63 um above
    # the plate so that the stack's metal5 clears it. The bottom plate takes
    # its via4 on a metal5 tab below, because Magic allows none under the
    # MIM (MIM.i).
    set cap_w [dict get $cap_values w]
    set cap_l [dict get $cap_values l]
    set cap [string tolower $cap_name]
    say "placing $cap_name ($cap_w x $cap_l um)"
    # The kit's dialog stops cap_cmim at 30 um sides, short of the 75 um that
    # the sizing may choose, so its limits are raised to the capacitor's size.
    box values 0 0 0 0
    magic::gencell sg13g2::cap_cmim $cap w $cap_w l $cap_l nx 1 ny 1 \
        wmax [expr {max(30.0, $cap_w)}] lmax [expr {max(30.0, $cap_l)}]
    lassign [bounds $cap] x1 y1
    set vss_y [expr {$cell_y1 + 0.96}]
    shift $cap [expr {$spine(tc) - 1.62 - $x1}] [expr {$vss_y + 0.61 - $y1}]
    lassign [bounds $cap] px1 py1 px2 py2
    set stack_y [expr {$py2 + 1.63}]
    box values [snap $spine(tc)] [snap $stack_y] [snap $spine(tc)] [snap $stack_y]
    magic::gencell sg13g2::via tc_stack metalbot metal2 metaltop metal6
    lassign [bounds tc_stack] sx1 sy1 sx2 sy2
    shift tc_stack [expr {$spine(tc) - ($sx1 + $sx2) / 2.0}] [expr {$stack_y - ($sy1 + $sy2) / 2.0}]
    lassign [bounds tc_stack] sx1 sy1 sx2 sy2
    rect m6 $sx1 [expr {$py2 - 1.0}] $sx2 $sy2
    dict lappend spans tc $stack_y
    box values [snap $spine(vss)] [snap $vss_y] [snap $spine(vss)] [snap $vss_y]
    magic::gencell sg13g2::via vss_stack metalbot metal2 metaltop metal5
    lassign [bounds vss_stack] sx1 sy1 sx2 sy2
    shift vss_stack [expr {$spine(vss) - ($sx1 + $sx2) / 2.0}] [expr {$vss_y - ($sy1 + $sy2) / 2.0}]
    rect m5 [expr {$spine(vss) - 0.31}] [expr {$vss_y - 0.31}] [expr {$spine(vss) + 0.31}] [expr {$py1 + 0.3}]
    dict lappend spans vss $vss_y
    set cell_y2 [expr {max($cell_y2, $stack_y + 0.82)}]
    set cell_x2 [expr {max($cell_x2, $px2)}]

    # Draw the spines, each at least long enough for the metal2 minimum area
    dict for {net ys} $spans {
        set low [expr {[tcl::mathfunc::min {*}$ys] - 0.15}]
        riser $spine($net) $low [expr {max([tcl::mathfunc::max {*}$ys] + 0.15, $low + 0.7)}]
    }

    # Cover the pmos shelves with one n-well up to the top of the cell
    # Magic's resistance extraction spreads the substrate out to the bounding
    # box, and a strip of it left above the well turns into a long vss wire.
    if {$pmos_y1 ne ""} {
        rect nwell $cell_x1 $pmos_y1 $cell_x2 $cell_y2
    }

    # Check the drawn cell
    say "running magic drc"
    select top cell
    drc check
    drc catchup
    set errors 0
    foreach {rule boxes} [drc listall why] {
        say "  $rule: [llength $boxes] at [lindex $boxes 0]"
        incr errors [llength $boxes]
    }
    say "magic drc: $errors errors"

    # Write the stream
    set gds [file join $outdir wurx_bias.gds]
    say "writing $gds"
    gds write $gds

    # Report the cell size
    set width [expr {$cell_x2 - $cell_x1}]
    set height [expr {$cell_y2 - $cell_y1}]
    say [format "bounding box (%.3f, %.3f) to (%.3f, %.3f) um, %.2f x %.2f um, area %.1f um2" \
        $cell_x1 $cell_y1 $cell_x2 $cell_y2 $width $height [expr {$width * $height}]]
    return $errors
}

# Build the cell and leave Magic with a status
if {[catch {build} result]} {
    puts stderr $::errorInfo
    say "failed: $result"
    exit 1
}
if {$result > 0} {
    exit 1
}
quit -noprompt
