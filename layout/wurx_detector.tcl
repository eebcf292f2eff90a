# wurx detector layout

set root [file dirname [file dirname [file normalize [info script]]]]
foreach part {sizes cell} {
    source [file join $root design wurx detector $part.tcl]
}
set outdir [file join $root build layout]
file mkdir $outdir

set cell_name wurx_detector
source [file join $root layout magic.tcl]

set ports {vdd vss rf vref irep iload vd acq}

proc devices {} {
    return [dict get [::wurx::detector::cell $::wurx::detector::sizes] devices]
}

proc device {name} {
    foreach entry [devices] {
        if {[lindex $entry 0] eq $name} {
            return [lindex $entry 3]
        }
    }
    error "no device $name in the detector cell"
}

# Read a transistor or the segments of its series stack
# The nets run from the drain of the first segment to the source of the last.
proc stack {name} {
    set nets {}
    foreach entry [devices] {
        lassign $entry segment kind terminals values
        if {![regexp "^$name\\d*\$" $segment]} {
            continue
        }
        if {![llength $nets]} {
            set nets [list [dict get $terminals d]]
            set found [dict create kind $kind gate [dict get $terminals g] \
                l [dict get $values l] fingers [dict get $values ng] \
                w [expr {[dict get $values w] / [dict get $values ng]}]]
        } elseif {[dict get $terminals d] ne [lindex $nets end]
                || [dict get $terminals g] ne [dict get $found gate]
                || [dict get $values ng] != [dict get $found fingers]} {
            error "$segment does not continue the stack $name"
        }
        lappend nets [dict get $terminals s]
    }
    if {![llength $nets]} {
        error "no device $name in the detector cell"
    }
    dict set found nets $nets
    return $found
}

# List the diffusion nets of a stack drawn in one row
# The fingers walk from one end of the stack to the other and back. Every
# segment then gets the same number of fingers, and the row can go on from
# either end.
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

# Lay stacks side by side in one row on their shared source
# Give each stack as its name and its fingers in the row; return the net of
# every diffusion and of every gate, the finger size and the diffusions
# where one stack hands over to the next.
proc row {stacks} {
    set regions {}
    set gates {}
    set joins {}
    foreach {name fingers} $stacks {
        set found [stack $name]
        set nets [dict get $found nets]
        set source [lindex $nets end]
        if {![llength $regions]} {
            set size [dict create kind [dict get $found kind] w [dict get $found w] l [dict get $found l]]
            set from [expr {$fingers % 2 ? "drain" : "source"}]
            set regions [zigzag $nets $from $fingers]
        } elseif {[lindex $regions end] ne $source} {
            error "$name can't share a source with the stack before it"
        } elseif {[dict get $found w] != [dict get $size w] || [dict get $found l] != [dict get $size l]} {
            error "$name has fingers of another size than the rest of its row"
        } else {
            lappend joins [expr {[llength $regions] - 1}]
            lappend regions {*}[lrange [zigzag $nets source $fingers] 1 end]
        }
        lappend gates {*}[lrepeat [expr {$fingers * ([llength $nets] - 1)}] [dict get $found gate]]
    }
    return [list $regions $gates $size $joins]
}

proc gcd {a b} {
    while {$b} {
        lassign [list $b [expr {$a % $b}]] a b
    }
    return $a
}

proc count {net nets} {
    return [llength [lsearch -all -exact $nets $net]]
}

proc riser {x y1 y2} {
    rect m2 [expr {$x - 0.11}] $y1 [expr {$x + 0.11}] $y2
    lappend ::risers [list $x [expr {min($y1, $y2)}] [expr {max($y1, $y2)}]]
}

# Move a vertical metal2 run right until it clears every riser drawn so far
proc clear_x {x y1 y2 half_width} {
    set moved 1
    while {$moved} {
        set moved 0
        foreach run $::risers {
            lassign $run other from to
            set gap [expr {$half_width + 0.11 + 0.21}]
            if {$from < $y2 + 0.21 && $to > $y1 - 0.21 && abs($other - $x) < $gap} {
                set x [expr {$other + $gap + 0.01}]
                set moved 1
            }
        }
    }
    return $x
}

# Name a pin of a generated transistor, with its row when there are several
proc pin {kind index row rows} {
    return [expr {$rows > 1 ? "$kind${index}_$row" : "$kind$index"}]
}

# Find the tap ring of a guarded instance
# The kit paints 0.28 um of substrate type around every ring, which counts in
# the instance bounds but is not written to GDS, except as the n-well of a
# pmos ring.
proc ring {instance} {
    lassign [bounds $instance] x1 y1 x2 y2
    return [list [expr {$x1 + 0.28}] [expr {$y1 + 0.28}] [expr {$x2 - 0.28}] [expr {$y2 - 0.28}]]
}

# Bring a resistor end up to its track
proc resistor_end {x y net} {
    global yt track
    set outward [expr {$y == $yt ? 1 : -1}]
    rect m1 [expr {$x - 0.23}] [expr {$y - 0.08 * $outward}] [expr {$x + 0.23}] [expr {$y + 0.33 * $outward}]
    riser $x [expr {$y + 0.03 * $outward}] [expr {$track($net) + 0.15}]
    via1 $x [expr {$y + 0.18 * $outward}] v
    via1 $x $track($net)
}

# Run a riser from a pin to its track, above or below
proc drop {x y net} {
    global track taps
    if {$track($net) < $y} {
        riser $x [expr {$track($net) - 0.15}] $y
    } else {
        riser $x $y [expr {$track($net) + 0.15}]
    }
    via1 $x $track($net)
    lappend taps $net $x
}

# Join the units of a capacitor row on both plates
proc join_units {x1 y1 x2 y2 units} {
    set pitch [expr {($x2 - $x1 + 0.6) / $units}]
    set mid [expr {($y1 + $y2) / 2.0}]
    for {set unit 1} {$unit < $units} {incr unit} {
        set gap [expr {$x1 + $unit * $pitch}]
        rect m5 [expr {$gap - 0.6}] $y1 $gap $y2
        rect m6 [expr {$gap - 1.9}] [expr {$mid - 1.0}] [expr {$gap + 1.3}] [expr {$mid + 1.0}]
    }
}

# Bring the top plate of a capacitor row to its track
# The via stack sits right of the row at height y, 0.81 um clear of the MIM
# (MIM.i), and moves further right to clear the risers.
proc top_plate {x2 y net} {
    global track taps
    set x [clear_x [expr {$x2 + 1.63}] [expr {$y - 0.82}] [expr {$track($net) + 0.15}] 0.82]
    box values [expr {$x - 0.82}] [expr {$y - 0.82}] [expr {$x - 0.82}] [expr {$y - 0.82}]
    magic::gencell sg13g2::via ${net}_stack metalbot metal2 metaltop metal6
    lassign [bounds ${net}_stack] sx1 sy1 sx2 sy2
    set x [expr {($sx1 + $sx2) / 2.0}]
    set y [expr {($sy1 + $sy2) / 2.0}]
    rect m6 [expr {$x2 - 1.4}] $sy1 $x $sy2
    riser $x [expr {$y - 0.3}] [expr {$track($net) + 0.15}]
    via1 $x $track($net)
    lappend taps $net $x
    return $sx2
}

proc build {} {
    global outdir yt track taps ports risers
    set risers {}

    # Read the sizes
    set sizes $::wurx::detector::sizes
    set rfeed [device RFEED]
    set rt [device RT]
    set cbyp [device CBYP]
    set crep [device CREP]

    # Split the detector and replica into equal rows, each with its share of both
    set detector_fingers [dict get $sizes fingers]
    set replica_fingers [dict get $sizes replica_fingers]
    set nmos_rows [gcd $detector_fingers $replica_fingers]
    lassign [row [list MDET [expr {$detector_fingers / $nmos_rows}] MREP [expr {$replica_fingers / $nmos_rows}]]] \
        nmos_nets nmos_gates nmos_size nmos_joins
    set nf [llength $nmos_gates]

    # Turn the row round when it starts on the detector's drain
    if {[lindex $nmos_nets 0] ne "vss"} {
        set nmos_nets [lreverse $nmos_nets]
        set nmos_gates [lreverse $nmos_gates]
        set joins {}
        foreach join $nmos_joins {
            lappend joins [expr {$nf - $join}]
        }
        set nmos_joins $joins
    }
    if {[dict get $nmos_size kind] ne "nmos" || [lindex $nmos_nets 0] ne "vss"} {
        error "the detector row must be nmos and start on vss"
    }

    # Read the bypass switch
    set switch [stack MBYP]
    if {[dict get $switch kind] ne "nmos" || [dict get $switch fingers] != 1 || [llength [dict get $switch nets]] != 2} {
        error "the bypass switch must be a single nmos finger"
    }

    # Split the load mirror into equal rows, each with its share of every stack
    set diode_fingers [dict get $sizes diode_fingers]
    set load_fingers [dict get $sizes load_fingers]
    set pmos_rows [gcd $diode_fingers $load_fingers]
    lassign [row [list MLD [expr {$diode_fingers / $pmos_rows}] MLOAD [expr {$load_fingers / $pmos_rows}]]] \
        pmos_nets pmos_gates pmos_size
    set pmos_columns [llength $pmos_gates]
    if {[dict get $pmos_size kind] ne "pmos" || "vdd" ni $pmos_nets} {
        error "the load row must be pmos and tap vdd"
    }
    if {[lsort -unique $pmos_gates] ne "iload"} {
        error "the load row must have every gate on iload"
    }

    set segment_l [dict get $sizes segment_l]
    set resistor_w [dict get $rfeed w]
    set feed_segments [expr {round([dict get $rfeed l] / $segment_l)}]
    set rt_segments [expr {round([dict get $rt l] / $segment_l)}]
    set segments [expr {$feed_segments + $rt_segments + 2}]

    set cap_w [dict get $cbyp w]
    set cap_l [dict get $cbyp l]
    set caps [dict get $cbyp m]
    set replica_cap_w [dict get $crep w]
    set replica_cap_l [dict get $crep l]
    set replica_caps [dict get $crep m]

    # Start from an empty top cell
    if {[file exists wurx_detector.mag]} {
        error "a stale wurx_detector.mag in [pwd] would replace the drawn cell"
    }
    cellname create wurx_detector
    load wurx_detector
    box values 0 0 0 0

    # Place the resistor array
    say "placing rppd array of $segments segments ($feed_segments feed, $rt_segments transimpedance, 2 dummies)"
    magic::gencell sg13g2::rppd rarray w $resistor_w l $segment_l snake 0 bar 0 guard 1 vias 0 \
        nx $segments m 1
    lassign [ring rarray] x1 y1
    shift rarray [expr {-$x1}] [expr {-$y1}]
    lassign [ring rarray] rx1 ry1 rx2 ry2
    for {set k 0} {$k < $segments} {incr k} {
        set segment_x($k) [lindex [spot rarray R1_$k] 0]
    }
    set yt [lindex [spot rarray R1_0] 1]
    set yb [lindex [spot rarray R2_0] 1]
    set cell_x1 $rx1

    # Place the bypass capacitor in a row over the array and the replica one in a row above it
    # Both rows start at the left edge and leave a column of at least 3.3 um
    # on the right for the via stacks and the risers of the channel.
    say "placing $caps bypass and $replica_caps replica cap_cmim units in two rows"
    magic::gencell sg13g2::cap_cmim cbyp w $cap_w l $cap_l nx $caps ny 1
    lassign [bounds cbyp] x1 y1
    shift cbyp [expr {$cell_x1 - $x1}] [expr {$ry1 - $y1}]
    lassign [bounds cbyp] cx1 cy1 cx2 cy2
    magic::gencell sg13g2::cap_cmim crep w $replica_cap_w l $replica_cap_l nx $replica_caps ny 1
    lassign [bounds crep] x1 y1
    shift crep [expr {$cell_x1 - $x1}] [expr {$cy2 + 0.6 - $y1}]
    lassign [bounds crep] qx1 qy1 qx2 qy2
    if {$qy1 + 2.44 > $ry2 - 0.3} {
        error "the replica capacitor row leaves no room for its via stack over the array"
    }
    set cell_x2 [expr {max($rx2, $cx2 + 3.3, $qx2 + 3.3)}]

    # Lay out the channel tracks
    # Inner nets of the detector row that join several diffusions get a
    # track of their own above the shared ones.
    set half_track 0.13
    set channel {vref irep rf vd}
    foreach net [lsort -unique $nmos_nets] {
        if {$net ni $ports && [count $net $nmos_nets] > 1} {
            lappend channel $net
        }
    }
    foreach net $channel {
        set track($net) [expr {$ry2 + 0.38 + [lsearch $channel $net] * 0.52}]
    }
    set channel_top [expr {$track([lindex $channel end]) + $half_track + 0.28}]

    # Place the detector and replica rows in one ring
    say "placing detector and replica ($nmos_rows x $nf fingers of [dict get $nmos_size w]/[dict get $nmos_size l] um)"
    # Shorten the gate contacts to 90 % so that the narrow drain and source
    # pads can be filled up to the metal1 minimum area (M1.d).
    magic::gencell sg13g2::sg13_lv_nmos nmos w [dict get $nmos_size w] l [dict get $nmos_size l] nf $nf \
        m $nmos_rows guard 1 viagate 0 polycov 90
    lassign [ring nmos] x1 y1
    shift nmos [expr {$rx1 - $x1}] [expr {$channel_top - $y1}]
    lassign [ring nmos] nx1 ny1 nx2 ny2

    # Place the load mirror in one n-well at the right edge, over the detector row
    # Magic refuses the well over the substrate type around the detector
    # ring, so the two instances abut. That is 0.07 um more than NW.f needs.
    say "placing load mirror ($pmos_rows x $pmos_columns fingers of [dict get $pmos_size w]/[dict get $pmos_size l] um)"
    magic::gencell sg13g2::sg13_lv_pmos pmos w [dict get $pmos_size w] l [dict get $pmos_size l] \
        nf $pmos_columns m $pmos_rows guard 1 viagate 0
    lassign [bounds pmos] x1 y1 x2
    shift pmos [expr {$cell_x2 - $x2}] [expr {$ny2 + 0.28 - $y1}]

    # Move the mirror right until its drain columns clear the detector row
    # Each net of the channel drops from the rightmost of its columns.
    lassign [spot pmos [pin D 0 0 $pmos_rows]] pmos_x0
    set pmos_pitch [expr {[lindex [spot pmos [pin S 1 0 $pmos_rows]] 0] - $pmos_x0}]
    set shortfall 0
    foreach net $channel {
        set region [lindex [lsearch -exact -all $pmos_nets $net] end]
        if {$region ne ""} {
            set x [expr {$pmos_x0 + $region * $pmos_pitch}]
            set shortfall [expr {max($shortfall, $nx2 + 0.41 - $x)}]
        }
    }
    if {$shortfall > 0} {
        shift pmos [expr {ceil($shortfall * 100) / 100.0}] 0
        set pmos_x0 [lindex [spot pmos [pin D 0 0 $pmos_rows]] 0]
        set cell_x2 [lindex [bounds pmos] 2]
    }
    lassign [ring pmos] px1 py1 px2 py2
    set cell_x1 [expr {min($cell_x1, $px1 - 0.28)}]

    # Lay out the tracks over the load mirror, its gate net on top
    # A net of the channel with several columns joins them up here too.
    set upper {}
    foreach net [lsort -unique $pmos_nets] {
        if {$net ni {vdd iload} && ([count $net $pmos_nets] > 1 || ($net in $ports && $net ni $channel))} {
            lappend upper load:$net
        }
    }
    lappend upper load:iload
    foreach key $upper {
        set track($key) [expr {$py2 + 0.38 + [lsearch $upper $key] * 0.52}]
    }

    say "routing"
    set taps {}

    # Join the segments in series
    set resistors [list \
        [list 1 $feed_segments rf irep] \
        [list [expr {$feed_segments + 1}] $rt_segments vref vd]]
    foreach resistor $resistors {
        lassign $resistor first count
        for {set k $first} {$k < $first + $count - 1} {incr k} {
            set y [expr {($k - $first) % 2 ? $yt : $yb}]
            rect m1 [expr {$segment_x($k) - 0.23}] [expr {$y - 0.08}] \
                [expr {$segment_x([expr {$k + 1}]) + 0.23}] [expr {$y + 0.08}]
        }
    }

    # Tie the dummies to the ring
    foreach k [list 0 [expr {$segments - 1}]] {
        rect m1 [expr {$segment_x($k) - 0.23}] [expr {$yt - 0.08}] [expr {$segment_x($k) + 0.23}] [expr {$ry2 - 0.20}]
        rect m1 [expr {$segment_x($k) - 0.23}] [expr {$ry1 + 0.20}] [expr {$segment_x($k) + 0.23}] [expr {$yb + 0.08}]
    }

    # Bring the resistor ends up to their tracks
    foreach resistor $resistors {
        lassign $resistor first count start finish
        set last [expr {$first + $count - 1}]
        resistor_end $segment_x($first) $yt $start
        resistor_end $segment_x($last) [expr {$count % 2 ? $yb : $yt}] $finish
        lappend taps $start $segment_x($first) $finish $segment_x($last)
    }

    # Route the detector rows
    # Every column joins its rows with one riser. An inner net of a stack
    # that has a single diffusion needs no wire, but its metal2 is stretched
    # to the minimum area (M2.d).
    set top_row [expr {$nmos_rows - 1}]
    lassign [spot nmos [pin D 0 0 $nmos_rows]] nmos_x0
    set nmos_pitch [expr {[lindex [spot nmos [pin S 1 0 $nmos_rows]] 0] - $nmos_x0}]
    for {set row 0} {$row < $nmos_rows} {incr row} {
        set nmos_y($row) [lindex [spot nmos [pin D 0 $row $nmos_rows]] 1]
    }
    for {set region 0} {$region <= $nf} {incr region} {
        set net [lindex $nmos_nets $region]
        set x [expr {$nmos_x0 + $region * $nmos_pitch}]
        for {set row 0} {$row < $nmos_rows} {incr row} {
            rect m1 [expr {$x - 0.15}] [expr {$nmos_y($row) - 0.16}] [expr {$x + 0.15}] [expr {$nmos_y($row) + 0.16}]
        }
        if {$net eq "vss"} {
            ring_tap $x [expr {$nmos_y($top_row) + 0.145}] $ny1 below
        } elseif {[info exists track($net)]} {
            drop $x [expr {$nmos_y($top_row) + 0.145}] $net
        } else {
            riser $x [expr {$nmos_y(0) - 0.33}] [expr {$nmos_y($top_row) + 0.33}]
        }
    }
    for {set finger 0} {$finger < $nf} {incr finger} {
        set net [lindex $nmos_gates $finger]
        for {set row 0} {$row < $nmos_rows} {incr row} {
            lassign [spot nmos [pin G $finger $row $nmos_rows]] x y
            set y [expr {2 * $nmos_y($row) - $y}]
            via1 $x $y
        }
        drop $x [expr {$y + 0.15}] $net
    }

    # Tie the detector ring to the array ring under the source that the detector shares
    set region [lindex [concat $nmos_joins [lsearch -exact $nmos_nets vss]] 0]
    set tie_x [expr {$nmos_x0 + $region * $nmos_pitch}]
    riser $tie_x [expr {$ry2 - 0.25}] [expr {$ny1 + 0.10}]
    rect m1 [expr {$tie_x - 0.15}] [expr {$ry2 - 0.26}] [expr {$tie_x + 0.15}] [expr {$ry2 + 0.05}]
    via1 $tie_x [expr {$ry2 - 0.10}]

    # Route the load mirror
    # Every column joins its rows with one riser.
    set top_row [expr {$pmos_rows - 1}]
    for {set row 0} {$row < $pmos_rows} {incr row} {
        set pmos_y($row) [lindex [spot pmos [pin D 0 $row $pmos_rows]] 1]
    }
    set bottom_pad [expr {$pmos_y(0) - 0.22}]
    set top_pad [expr {$pmos_y($top_row) + 0.22}]
    for {set region 0} {$region <= $pmos_columns} {incr region} {
        set net [lindex $pmos_nets $region]
        set x [expr {$pmos_x0 + $region * $pmos_pitch}]
        if {$net eq "vdd"} {
            ring_tap $x $bottom_pad $py2 above
            continue
        }
        if {$net in $channel && $region == [lindex [lsearch -exact -all $pmos_nets $net] end]} {
            drop $x $top_pad $net
        }
        if {[info exists track(load:$net)]} {
            drop $x $bottom_pad load:$net
        } elseif {$pmos_rows > 1} {
            riser $x $bottom_pad $top_pad
        }
    }
    for {set finger 0} {$finger < $pmos_columns} {incr finger} {
        for {set row 0} {$row < $pmos_rows} {incr row} {
            lassign [spot pmos [pin G $finger $row $pmos_rows]] x y
            via1 $x $y
        }
        lassign [spot pmos [pin G $finger 0 $pmos_rows]] x y
        drop $x [expr {$y - 0.15}] load:iload
    }

    # Join the capacitor units and the bottom plates of both rows
    join_units $cx1 $cy1 $cx2 $cy2 $caps
    join_units $qx1 $qy1 $qx2 $qy2 $replica_caps
    rect m5 [expr {max($cx1, $qx1)}] $cy2 [expr {min($cx2, $qx2)}] $qy1

    # Tie the top plates to their tracks
    # The replica row reaches over the channel, so its via stack sits low in
    # the row, where the array leaves metal2 free.
    set stack_x2 [top_plate $cx2 [expr {$cy2 - 1.62}] vd]
    set stack_x2 [expr {max($stack_x2, [top_plate $qx2 [expr {$qy1 + 1.62}] irep])}]
    if {$stack_x2 > $cell_x2} {
        error "the capacitor via stacks run past the right edge of the cell"
    }

    # Place the bypass switch right of the detector rows, clear of the risers
    # Its vias are drawn here, because the kit's gate vias sit too close to
    # the drain and source on metal2 (M2.b). The gate gets one on its upper
    # contact only, so that the drain and source drop straight past the lower.
    lassign [dict get $switch nets] drain source
    set gate [dict get $switch gate]
    foreach net [list $drain $source] {
        if {![info exists track($net)]} {
            error "the bypass switch's $net has no track in the channel"
        }
    }
    if {$gate ni $ports} {
        error "the bypass switch's gate $gate is no port of the cell"
    }
    say "placing bypass switch ([dict get $switch w]/[dict get $switch l] um)"
    magic::gencell sg13g2::sg13_lv_nmos switch w [dict get $switch w] l [dict get $switch l] nf 1 guard 1 \
        viagate 0 viasrc 0 viadrn 0
    lassign [ring switch] x1 y1
    shift switch [expr {$nx2 + 0.56 - $x1}] [expr {$channel_top - $y1}]
    lassign [spot switch D] drain_x
    lassign [spot switch S] source_x
    set middle [expr {($drain_x + $source_x) / 2.0}]
    set half_width [expr {($source_x - $drain_x) / 2.0 + 0.11}]
    lassign [ring switch] sx1 sy1 sx2 sy2
    set wire_y [expr {$sy2 + 0.38}]
    set low [expr {min($track($drain), $track($source)) - 0.15}]
    set x [clear_x $middle $low [expr {$wire_y + 0.15}] $half_width]
    shift switch [expr {ceil(($x - $middle) * 100) / 100.0}] 0
    lassign [ring switch] sx1 sy1 sx2 sy2
    if {$sx2 + 0.28 > $cell_x2} {
        error "the bypass switch runs past the right edge of the cell"
    }
    if {$wire_y + $half_track + 0.08 > $py1} {
        error "the bypass switch leaves no room for its gate wire under the load mirror"
    }

    # Tie the switch ring to the detector ring
    set y [expr {($sy1 + $sy2) / 2.0}]
    rect m1 [expr {$nx2 - 0.26}] [expr {$y - 0.15}] [expr {$sx1 + 0.26}] [expr {$y + 0.15}]

    # Drop the drain and source to their tracks
    # Their vias sit at the foot of the contacts to keep metal2 clear of the
    # gate's via (M2.b).
    lassign [spot switch D] drain_x switch_y
    lassign [spot switch S] source_x
    set y [expr {$switch_y - 0.075}]
    foreach {x net} [list $drain_x $drain $source_x $source] {
        via1 $x $y
        drop $x [expr {$y + 0.15}] $net
    }

    # Run the gate over the ring and out to the right edge
    # Both gate contacts are widened to the metal1 minimum area (M1.d).
    lassign [spot switch G] gate_x gate_y
    foreach y [list $gate_y [expr {2 * $switch_y - $gate_y}]] {
        rect m1 [expr {$gate_x - 0.215}] [expr {$y - 0.105}] [expr {$gate_x + 0.215}] [expr {$y + 0.105}]
    }
    via1 $gate_x $gate_y
    riser $gate_x $gate_y [expr {$wire_y + 0.15}]
    via1 $gate_x $wire_y
    rect m1 [expr {$gate_x - 0.15}] [expr {$wire_y - $half_track}] $cell_x2 [expr {$wire_y + $half_track}]

    # Tie the bottom plate to the right edge of the array ring
    set x [expr {$rx2 - 0.21}]
    set y [expr {($cy1 + $cy2) / 2.0}]
    rect m5 [expr {$cx2 - 0.6}] [expr {$y - 0.3}] [expr {$x + 0.2}] [expr {$y + 0.3}]
    foreach layer {m1 m2 m3 m4} {
        rect $layer [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    }
    foreach layer {via1 via2 via3 via4} {
        rect $layer [expr {$x - 0.15}] [expr {$y - 0.15}] [expr {$x + 0.15}] [expr {$y + 0.15}]
    }

    # Draw the tracks
    # Port tracks run to their label at the cell edge, inner ones only as far
    # as their taps.
    foreach key [concat $channel $upper] {
        set xs {}
        foreach {tap x} $taps {
            if {$tap eq $key} {lappend xs $x}
        }
        set xs [lsort -real $xs]
        set x1 [expr {[lindex $xs 0] - 0.15}]
        set x2 [expr {[lindex $xs end] + 0.15}]
        if {$key in {vd load:iload}} {
            set x2 $cell_x2
        } elseif {$key in {vref irep rf}} {
            set x1 $cell_x1
        }
        rect m1 $x1 [expr {$track($key) - $half_track}] $x2 [expr {$track($key) + $half_track}]
    }

    # Stretch the mirror's n-well over its tracks to the top of the cell
    # Magic's resistance extraction takes the substrate as a 3 kOhm/sq sheet
    # out to the cell's bounding box. A strip of it left above the well joins
    # both sides of the cell as a vss wire of about 500 kOhm.
    set cell_y2 [expr {max($track(load:iload) + 0.15, $qy2)}]
    rect nwell [expr {$px1 - 0.28}] $py2 [expr {$px2 + 0.28}] $cell_y2

    # Label the ports
    say "labelling ports"
    set y [expr {($ry1 + $ry2) / 2.0}]
    label_port vss [expr {$rx1 + 0.1}] [expr {$y - 0.2}] [expr {$rx1 + 0.26}] [expr {$y + 0.2}]
    foreach net {rf vref irep} {
        label_port $net $cell_x1 [expr {$track($net) - $half_track}] \
            [expr {$cell_x1 + 0.4}] [expr {$track($net) + $half_track}]
    }
    set y [expr {($py1 + $py2) / 2.0}]
    label_port vdd [expr {$px2 - 0.26}] [expr {$y - 0.15}] $cell_x2 [expr {$y + 0.15}]
    foreach {net key} {iload load:iload vd vd} {
        label_port $net [expr {$cell_x2 - 0.4}] [expr {$track($key) - $half_track}] \
            $cell_x2 [expr {$track($key) + $half_track}]
    }
    label_port $gate [expr {$cell_x2 - 0.4}] [expr {$wire_y - $half_track}] $cell_x2 [expr {$wire_y + $half_track}]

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
    set gds [file join $outdir wurx_detector.gds]
    say "writing $gds"
    gds write $gds

    # Report the cell size
    set cell_y1 $ry1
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
