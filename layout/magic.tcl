# Magic layout helpers

proc say {message} {
    puts "$::cell_name: $message"
    flush stdout
}

proc snap {value} {
    return [expr {round($value * 200.0) / 200.0}]
}

proc rect {layer x1 y1 x2 y2} {
    box values [snap [expr {min($x1, $x2)}]] [snap [expr {min($y1, $y2)}]] \
        [snap [expr {max($x1, $x2)}]] [snap [expr {max($y1, $y2)}]]
    paint $layer
}

# Draw a via1 with its metal1 landing along x (h) or y (v)
#
# The metal2 over it is each script's own riser.
proc via1 {x y {landing h}} {
    if {$landing eq "h"} {
        rect m1 [expr {$x - 0.15}] [expr {$y - 0.105}] [expr {$x + 0.15}] [expr {$y + 0.105}]
    } else {
        rect m1 [expr {$x - 0.105}] [expr {$y - 0.15}] [expr {$x + 0.105}] [expr {$y + 0.15}]
    }
    riser $x [expr {$y - 0.15}] [expr {$y + 0.15}]
    rect via1 [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
}

proc bounds {instance} {
    select cell $instance
    set values [box values]
    select clear
    return $values
}

proc shift {instance dx dy} {
    set dx [snap $dx]
    set dy [snap $dy]
    select cell $instance
    if {$dx > 0} {move e $dx} elseif {$dx < 0} {move w [expr {-$dx}]}
    if {$dy > 0} {move n $dy} elseif {$dy < 0} {move s [expr {-$dy}]}
    select clear
}

# Find a label of a generated instance
#
# Magic leaves the box where it was when the label is missing, so the box
# is parked far away first.
proc spot {instance label} {
    box values -9999 -9999 -9999 -9999
    goto $instance/$label
    lassign [box values] x y
    if {$x == -9999} {
        error "the generated $instance has no label $label"
    }
    return [list $x $y]
}

proc label_port {name x1 y1 x2 y2} {
    rect m1 $x1 $y1 $x2 $y2
    label $name c m1
    select area label
    port make [expr {[lsearch $::ports $name] + 1}]
    select clear
}

# Tie a column to a tap ring from inside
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
