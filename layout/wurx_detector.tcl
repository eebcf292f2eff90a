# wurx detector layout

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root design wurx detector.tcl]
set outdir [file join $root build layout]
file mkdir $outdir

proc say {message} {
    puts "wurx_detector: $message"
    flush stdout
}

proc device {name} {
    foreach entry [dict get [::wurx::detector::cell $::wurx::detector::sizes] devices] {
        if {[lindex $entry 0] eq $name} {
            return [lindex $entry 3]
        }
    }
    error "no device $name in the detector cell"
}

proc rect {layer x1 y1 x2 y2} {
    box values [expr {min($x1, $x2)}] [expr {min($y1, $y2)}] \
        [expr {max($x1, $x2)}] [expr {max($y1, $y2)}]
    paint $layer
}

# Draw a via1 with its metal1 landing along x (h) or y (v)
proc via1 {x y {landing h}} {
    if {$landing eq "h"} {
        rect m1 [expr {$x - 0.15}] [expr {$y - 0.105}] [expr {$x + 0.15}] [expr {$y + 0.105}]
    } else {
        rect m1 [expr {$x - 0.105}] [expr {$y - 0.15}] [expr {$x + 0.105}] [expr {$y + 0.15}]
    }
    rect m2 [expr {$x - 0.11}] [expr {$y - 0.15}] [expr {$x + 0.11}] [expr {$y + 0.15}]
    rect via1 [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
}

proc riser {x y1 y2} {
    rect m2 [expr {$x - 0.11}] $y1 [expr {$x + 0.11}] $y2
}

proc spot {instance label} {
    goto $instance/$label
    lassign [box values] x y
    return [list $x $y]
}

proc bounds {instance} {
    select cell $instance
    set values [box values]
    select clear
    return $values
}

proc shift {instance dx dy} {
    select cell $instance
    if {$dx > 0} {move e $dx} elseif {$dx < 0} {move w [expr {-$dx}]}
    if {$dy > 0} {move n $dy} elseif {$dy < 0} {move s [expr {-$dy}]}
    select clear
}

# Find the tap ring of a guarded instance
# The kit paints 0.28 um of substrate type around every ring, which counts in
# the instance bounds but is not written to GDS.
proc ring {instance} {
    lassign [bounds $instance] x1 y1 x2 y2
    return [list [expr {$x1 + 0.28}] [expr {$y1 + 0.28}] [expr {$x2 - 0.28}] [expr {$y2 - 0.28}]]
}

proc label_port {name x1 y1 x2 y2} {
    rect m1 $x1 $y1 $x2 $y2
    label $name c m1
    select area label
    port make [expr {[lsearch {vdd vss rf vref irep iload vd} $name] + 1}]
    select clear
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

# Tie a source column to a ring from outside
proc ring_tap {x y_pad ring_edge side} {
    if {$side eq "below"} {
        set via_y [expr {$ring_edge + 0.10}]
        rect m1 [expr {$x - 0.15}] [expr {$ring_edge - 0.05}] [expr {$x + 0.15}] [expr {$ring_edge + 0.26}]
        riser $x [expr {$via_y - 0.15}] $y_pad
    } else {
        set via_y [expr {$ring_edge - 0.10}]
        rect m1 [expr {$x - 0.15}] [expr {$ring_edge - 0.26}] [expr {$x + 0.15}] [expr {$ring_edge + 0.05}]
        riser $x $y_pad [expr {$via_y + 0.15}]
    }
    via1 $x $via_y
}

proc drop {x y net} {
    global track taps
    riser $x [expr {$track($net) - 0.15}] $y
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
# The via stack sits above the first unit rather than beside the row, because
# the row already spans the width of the cell.
proc top_plate {x1 x2 y2 units net} {
    global track taps
    set x [expr {$x1 + ($x2 - $x1 + 0.6) / $units / 2.0 - 0.3}]
    set y [expr {$y2 + 1.0}]
    box values [expr {$x - 0.82}] [expr {$y - 0.82}] [expr {$x - 0.82}] [expr {$y - 0.82}]
    magic::gencell sg13g2::via ${net}_stack metalbot metal2 metaltop metal6
    lassign [bounds ${net}_stack] sx1 sy1 sx2 sy2
    set x [expr {($sx1 + $sx2) / 2.0}]
    set y [expr {($sy1 + $sy2) / 2.0}]
    rect m6 $sx1 [expr {$y2 - 1.4}] $sx2 $y
    riser $x [expr {$y - 0.3}] [expr {$track($net) + 0.15}]
    via1 $x $track($net)
    lappend taps $net $x
}

proc build {} {
    global outdir yt track taps

    # Read the sizes
    set mdet [device MDET]
    set mrep [device MREP]
    set mld [device MLD]
    set mload [device MLOAD]
    set rfeed [device RFEED]
    set rt [device RT]
    set cbyp [device CBYP]
    set crep [device CREP]

    set det_l [dict get $mdet l]
    set det_w [expr {[dict get $mdet w] / [dict get $mdet ng]}]
    set det_fingers [dict get $mdet ng]
    set rep_fingers [dict get $mrep ng]
    set nf [expr {$det_fingers + $rep_fingers}]
    if {[dict get $mrep w] / $rep_fingers != $det_w || [dict get $mrep l] != $det_l} {
        error "detector and replica fingers differ"
    }
    if {$det_fingers % 2} {
        error "the detector needs an even finger count to end on a source"
    }

    set load_l [dict get $mload l]
    set load_w [expr {[dict get $mload w] / [dict get $mload ng]}]
    if {[dict get $mld w] / [dict get $mld ng] != $load_w || [dict get $mld l] != $load_l} {
        error "load and diode fingers differ"
    }
    set pmos_columns 3
    set pmos_fingers [expr {[dict get $mload ng] + [dict get $mld ng]}]
    set pmos_rows [expr {$pmos_fingers / $pmos_columns}]
    if {$pmos_rows * $pmos_columns != $pmos_fingers || [dict get $mld ng] != 1} {
        error "$pmos_fingers load fingers do not fill $pmos_columns columns"
    }

    set segment_l [dict get $::wurx::detector::sizes segment_l]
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

    # Lay out the channel tracks
    set half_track 0.13
    foreach net {vref irep rf vd} index {0 1 2 3} {
        set track($net) [expr {$ry2 + 0.38 + $index * 0.52}]
    }
    set channel_top [expr {$track(vd) + $half_track + 0.28}]
    set cell_x1 [expr {$rx1 - 0.45}]

    # Place the detector and replica in one row
    say "placing detector and replica ($nf fingers of $det_w/$det_l um)"
    # Shorten the gate contacts to 90 % so that the narrow drain and source
    # pads can be filled up to the metal1 minimum area (M1.d).
    magic::gencell sg13g2::sg13_lv_nmos nmos w $det_w l $det_l nf $nf guard 1 viagate 0 polycov 90
    lassign [ring nmos] x1 y1
    shift nmos [expr {$rx1 + 2.5 - $x1}] [expr {$channel_top - $y1}]
    lassign [ring nmos] nx1 ny1 nx2 ny2

    # Place the load and its diode in one n-well
    # The ring stops 3.6 um short of the array so that the last load column
    # clears the riser of the transimpedance resistor.
    say "placing load and diode ($pmos_rows x $pmos_columns fingers of $load_w/$load_l um)"
    magic::gencell sg13g2::sg13_lv_pmos pmos w $load_w l $load_l nf $pmos_columns m $pmos_rows \
        guard 1 viagate 0
    lassign [ring pmos] x1 y1 x2
    shift pmos [expr {$rx2 - 3.6 - $x2}] [expr {$channel_top - $y1}]
    lassign [ring pmos] px1 py1 px2 py2

    # Place the replica and bypass capacitors in one row over the array
    # The row is wider than the array, so it starts at the left edge of the
    # cell and the cell grows to the right. The replica units go first to lie
    # under the irep track.
    say "placing $replica_caps replica and $caps bypass cap_cmim units over the array"
    magic::gencell sg13g2::cap_cmim crep w $replica_cap_w l $replica_cap_l nx $replica_caps ny 1
    lassign [bounds crep] x1 y1 x2 y2
    shift crep [expr {$cell_x1 - $x1}] [expr {($ry1 + $ry2 - $y2 - $y1) / 2.0}]
    lassign [bounds crep] qx1 qy1 qx2 qy2
    magic::gencell sg13g2::cap_cmim cbyp w $cap_w l $cap_l nx $caps ny 1
    lassign [bounds cbyp] x1 y1 x2 y2
    shift cbyp [expr {$qx2 + 0.6 - $x1}] [expr {($ry1 + $ry2 - $y2 - $y1) / 2.0}]
    lassign [bounds cbyp] cx1 cy1 cx2 cy2
    set cell_x2 [expr {max($rx2, $cx2)}]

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

    # Route the detector row
    lassign [spot nmos D0] nmos_x0 nmos_y
    set nmos_pitch [expr {[lindex [spot nmos S1] 0] - $nmos_x0}]
    for {set region 0} {$region <= $nf} {incr region} {
        set x [expr {$nmos_x0 + $region * $nmos_pitch}]
        rect m1 [expr {$x - 0.15}] [expr {$nmos_y - 0.16}] [expr {$x + 0.15}] [expr {$nmos_y + 0.16}]
        if {$region % 2 == 0} {
            ring_tap $x [expr {$nmos_y + 0.145}] $ny1 below
        } else {
            drop $x [expr {$nmos_y + 0.145}] [expr {$region < $det_fingers ? "vd" : "irep"}]
        }
    }
    for {set finger 0} {$finger < $nf} {incr finger} {
        lassign [spot nmos G$finger] x y
        set y [expr {2 * $nmos_y - $y}]
        via1 $x $y
        drop $x [expr {$y + 0.15}] [expr {$finger < $det_fingers ? "rf" : "irep"}]
    }

    # Tie the detector ring to the array ring
    set x [expr {$nmos_x0 + $det_fingers * $nmos_pitch}]
    riser $x [expr {$ry2 - 0.25}] [expr {$ny1 + 0.10}]
    rect m1 [expr {$x - 0.15}] [expr {$ry2 - 0.26}] [expr {$x + 0.15}] [expr {$ry2 + 0.05}]
    via1 $x [expr {$ry2 - 0.10}]

    # Route the load rows
    set top_row [expr {$pmos_rows - 1}]
    lassign [spot pmos D0_0] pmos_x0
    set pmos_pitch [expr {[lindex [spot pmos S1_0] 0] - $pmos_x0}]
    for {set row 0} {$row < $pmos_rows} {incr row} {
        set pmos_y($row) [lindex [spot pmos D0_$row] 1]
    }
    set iload_y [expr {$py2 + 0.38}]
    for {set region 0} {$region <= $pmos_columns} {incr region} {
        set x [expr {$pmos_x0 + $region * $pmos_pitch}]
        if {$region % 2 == 0} {
            ring_tap $x [expr {$pmos_y(0) - 0.22}] $py2 above
        } elseif {$region < $pmos_columns} {
            drop $x [expr {$pmos_y($top_row) + 0.22}] vd
        } else {
            drop $x [expr {$pmos_y([expr {$top_row - 1}]) + 0.22}] vd
            set iload_from($x) [expr {$pmos_y($top_row) - 0.22}]
        }
    }
    for {set finger 0} {$finger < $pmos_columns} {incr finger} {
        lassign [spot pmos G${finger}_0] x y
        for {set row 0} {$row < $pmos_rows} {incr row} {
            via1 $x [lindex [spot pmos G${finger}_$row] 1]
        }
        set iload_from($x) [expr {$y - 0.15}]
    }
    foreach x [array names iload_from] {
        riser $x $iload_from($x) [expr {$iload_y + 0.15}]
        via1 $x $iload_y
    }
    set iload_x1 [expr {[lindex [lsort -real [array names iload_from]] 0] - 0.15}]
    rect m1 $iload_x1 [expr {$iload_y - $half_track}] $cell_x2 [expr {$iload_y + $half_track}]

    # Join the capacitor units
    join_units $qx1 $qy1 $qx2 $qy2 $replica_caps
    join_units $cx1 $cy1 $cx2 $cy2 $caps
    rect m5 $qx2 [expr {max($qy1, $cy1)}] $cx1 [expr {min($qy2, $cy2)}]

    # Tie the top plates to their tracks
    top_plate $qx1 $qx2 $qy2 $replica_caps irep
    top_plate $cx1 $cx2 $cy2 $caps vd

    # Tie the bottom plate to the array ring
    # Via4 must keep 0.81 um from the MIM (MIM.i), so the ties sit on tabs of
    # the bottom plate just below and above the row rather than under it.
    set x [expr {$rx1 - 0.25}]
    set tie_y [expr {$qy1 - 0.5}]
    foreach {y edge} [list $tie_y $qy1 [expr {$qy2 + 0.5}] $qy2] {
        rect m1 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$rx1 + 0.26}] [expr {$y + 0.2}]
        foreach layer {m2 m3 m4} {
            rect $layer [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
        }
        rect m5 [expr {$x - 0.2}] [expr {min($y - 0.2, $edge)}] [expr {$x + 0.2}] [expr {max($y + 0.2, $edge)}]
        foreach layer {via1 via2 via3 via4} {
            rect $layer [expr {$x - 0.15}] [expr {$y - 0.15}] [expr {$x + 0.15}] [expr {$y + 0.15}]
        }
    }

    # Draw the channel tracks
    foreach net {vref irep rf vd} {
        set xs {}
        foreach {tap x} $taps {
            if {$tap eq $net} {lappend xs $x}
        }
        set xs [lsort -real $xs]
        if {$net eq "vd"} {
            set x1 [expr {[lindex $xs 0] - 0.15}]
            set x2 $cell_x2
        } else {
            set x1 $cell_x1
            set x2 [expr {[lindex $xs end] + 0.15}]
        }
        rect m1 $x1 [expr {$track($net) - $half_track}] $x2 [expr {$track($net) + $half_track}]
    }

    # Label the ports
    say "labelling ports"
    label_port vss $cell_x1 [expr {$tie_y - 0.2}] [expr {$rx1 - 0.05}] [expr {$tie_y + 0.2}]
    foreach net {rf vref irep} {
        label_port $net $cell_x1 [expr {$track($net) - $half_track}] \
            [expr {$cell_x1 + 0.4}] [expr {$track($net) + $half_track}]
    }
    set y [expr {($py1 + $py2) / 2.0}]
    rect m1 [expr {$px2 - 0.26}] [expr {$y - 0.15}] $cell_x2 [expr {$y + 0.15}]
    label_port vdd [expr {$cell_x2 - 0.4}] [expr {$y - 0.15}] $cell_x2 [expr {$y + 0.15}]
    label_port iload [expr {$cell_x2 - 0.4}] [expr {$iload_y - $half_track}] \
        $cell_x2 [expr {$iload_y + $half_track}]
    label_port vd [expr {$cell_x2 - 0.4}] [expr {$track(vd) - $half_track}] \
        $cell_x2 [expr {$track(vd) + $half_track}]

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
    set cell_y2 [expr {$iload_y + 0.15}]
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
