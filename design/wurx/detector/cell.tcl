# wurx_detector cell

namespace eval ::wurx::detector {
    variable bias_file build/design/detector_bias.tcl
}

# Find the load mirror's ratio
proc ::wurx::detector::load_ratio {sizes} {
    return [expr {double([dict get $sizes load_fingers]) / [dict get $sizes diode_fingers]}]
}

# Build a series stack of equal segments
#
# Number the segments from the drain and name the nets between them after
# the stack, so that the layout can draw each segment as one device.
proc ::wurx::detector::stack {name kind drain gate source body w l fingers count} {
    if {$count == 1} {
        return [list [list $name $kind [list d $drain g $gate s $source b $body] \
            [list w [expr {$w * $fingers}] l $l ng $fingers]]]
    }
    set devices {}
    set from $drain
    for {set k 1} {$k <= $count} {incr k} {
        set to [expr {$k == $count ? $source : "[string tolower $name]_$k"}]
        lappend devices [list $name$k $kind [list d $from g $gate s $to b $body] \
            [list w [expr {$w * $fingers}] l $l ng $fingers]]
        set from $to
    }
    return $devices
}

# Build the cell
#
# Close MBYP while the start-up timer runs, so that the gate settles through
# the replica alone and not through the feed as well. Add CREP to hold the
# replica's node still against the carrier that comes back through the
# feed, because the replica's own rectification otherwise lowered the gate's
# bias at 2 MHz.
proc ::wurx::detector::cell {sizes} {
    dict with sizes {}
    set ports {vdd inout vss inout rf in vref in irep in iload in vd out acq in}
    set devices [list \
        [list MDET nmos {d vd g rf s vss b vss} \
            [list w [expr {$finger_w * $fingers}] l $l ng $fingers]] \
        {*}[stack MREP nmos irep irep vss vss $finger_w $l $replica_fingers $replica_stack] \
        [list MBYP nmos {d rf g acq s irep b vss} \
            [list w $bypass_w l $bypass_l ng 1]] \
        [list RFEED rppd {p irep m rf} \
            [list w $resistor_w l [expr {$segment_l * $feed_segments}] body vss]] \
        {*}[stack MLD pmos iload iload vdd vdd $load_finger_w $load_l $diode_fingers $load_stack] \
        {*}[stack MLOAD pmos vd iload vdd vdd $load_finger_w $load_l $load_fingers $load_stack] \
        [list RT rppd {p vd m vref} \
            [list w $resistor_w l [expr {$segment_l * $rt_segments}] body vss]] \
        [list CBYP cap_cmim {c0 vd c1 vss} \
            [list w $cap_w l $cap_l m $caps]] \
        [list CREP cap_cmim {c0 irep c1 vss} \
            [list w $cap_w l $cap_l m $replica_caps]]]
    return [dict create ports $ports devices $devices]
}

# Build the operating-point bench
#
# Feed the replica and the load input from the corner's bias law, so that no
# current flows in RT at balance. Couple the gate through 10 pF, as the
# off-chip network does.
proc ::wurx::detector::op_bench {sizes} {
    set sources {
        {VDD vsource {p vdd m 0} {value "{vdd}"}}
        {VRF vsource {p source m 0} {value 0}}
        {CCOUPLE capa {p source m rf} {value 10p}}
        {VREF vsource {p vref m 0} {value "{vref}"}}
        {IREP isource {p 0 m irep} {value "{irep}"}}
        {ILOAD isource {p iload m 0} {value "{iload}"}}
    }
    set pins {vdd vdd vss 0 rf rf vref vref irep irep iload iload vd vd acq 0}
    return [dict create cell wurx_detector sources $sources pins $pins \
        params ::wurx::detector::op_params \
        control bench/wurx_detector_op.ctl \
        figures {idet_ua iload_ua irep_ua idd_ua vgate_v vrep_v vd_v} \
        results [op_results $sizes]]
}

proc ::wurx::detector::op_params {corner} {
    variable sizes
    set law [bias $corner]
    return [dict create vref [dict get $sizes vref] irep [dict get $law replica] \
        iload [dict get $law load]]
}

# Express CACE results in SI
proc ::wurx::detector::op_results {sizes} {
    set finger_ratio [expr {double([dict get $sizes fingers]) * [dict get $sizes replica_stack]
        / [dict get $sizes replica_fingers]}]
    set load_ratio [load_ratio $sizes]
    return [dict create \
        idet {1e-6 * idet_ua} \
        idet_error "idet_ua / ($finger_ratio * irep_ua) - 1" \
        iload {1e-6 * iload_ua} \
        iload_error "iload_ua / ($load_ratio * (idd_ua - iload_ua)) - 1" \
        vgate vgate_v \
        vgate_offset {vgate_v - vrep_v} \
        vd vd_v \
        vd_offset {vd_v - v(vref)}]
}

# Find each corner's bias law
proc ::wurx::detector::bias_law {sizes corners folder} {
    dict with sizes {}
    set law {}
    foreach corner $corners {
        set name [dict get $corner name]
        set w [expr {$finger_w * $fingers}]
        set found [::burlix::peak::sweep_peak sg13_lv_nmos $w $l $fingers $corner $folder/cell-$name]
        set vgs [dict get $found vgs]
        set current [dict get $found current]
        set diode [::burlix::peak::diode_current sg13_lv_nmos $finger_w $l $vgs $corner $folder/diode-$name \
            $replica_stack]
        dict set law $name [dict create peak_vgs [dict get $found vgs] vgs $vgs \
            detector $current replica [expr {$diode * $replica_fingers}] \
            load [expr {$current / [load_ratio $sizes]}]]
    }
    return $law
}

# Write the bias law of every corner
proc ::wurx::detector::write_bias {design path {runs build/runs}} {
    variable sizes
    set corners [::burlix::kit::corners [dict get $design limits]]
    set law [bias_law $sizes $corners $runs/bias]
    set lines [list "# Detector bias law" "#" \
        "# Generated by bin/burlix bias from [dict get $design folder] and the kit's models." \
        "# Each corner gives the peak and bias gate voltages in V and the detector's," \
        "# the replica's and the load input's currents in A." "" "set detector_bias \{"]
    dict for {corner values} $law {
        set row {}
        foreach key {peak_vgs vgs detector replica load} {
            lappend row $key [format %.6g [dict get $values $key]]
        }
        lappend lines "    [list $corner $row]"
    }
    lappend lines "\}"
    ::burlix::write_text $path "[join $lines \n]\n"
    return $path
}

# Read a corner's bias law
proc ::wurx::detector::bias {corner} {
    variable bias_file
    ::burlix::design::fresh $bias_file "make views or bin/burlix bias rebuilds it"
    set detector_bias {}
    source $bias_file
    if {![dict exists $detector_bias $corner]} {
        error "burlix: $bias_file holds no bias for the corner '$corner'"
    }
    return [dict get $detector_bias $corner]
}

# Netlist a variant of the cell
proc ::wurx::detector::variant_netlist {sizes folder} {
    return [::wurx::trial_netlist wurx_detector [cell $sizes] "wurx_detector study variant" $folder]
}

# Sum the transistors' gate area
proc ::wurx::detector::gate_area {sizes} {
    set area 0.0
    foreach device [dict get [cell $sizes] devices] {
        lassign $device name kind pins params
        if {$kind in {nmos pmos}} {
            set area [expr {$area + [dict get $params w] * [dict get $params l]}]
        }
    }
    return $area
}

# Instantiate the cell
proc ::wurx::detector::instance {name netlist nets} {
    return [::wurx::instance $name $netlist wurx_detector $nets]
}
