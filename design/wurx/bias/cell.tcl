# wurx_bias cell

namespace eval ::wurx::bias {
    # Name the outputs
    #
    # Each output is a current that the block it feeds mirrors or uses as it
    # is. A source comes from the PMOS mirror and flows out of the port, a
    # sink comes from the NMOS mirror and flows into it.
    variable outputs {irep source iload sink ith sink iamp1 sink iamp2 sink icomp sink icanc sink}
}

# Split a mirror device into fingers
#
# Keep every finger near the unit width, so that the output tracks the
# diode's narrow-width effects.
proc ::wurx::bias::fingers {sizes width} {
    set unit [dict get $sizes mirror_w]
    set count [expr {max(1, round($width / $unit))}]
    return [list [expr {round(200.0 * $width / $count) / 200.0}] $count]
}

# Build a mirror output
proc ::wurx::bias::mirror {name kind drain gate rail sizes width stack} {
    lassign [fingers $sizes $width] finger count
    return [::wurx::detector::stack $name $kind $drain $gate $rail $rail $finger \
        [dict get $sizes mirror_l] $count $stack]
}

# Build the cell
#
# Take every current from a self-cascode reference whose current is set by
# the inversion level of its devices rather than by a resistor, because the
# detector's bias law follows the same device physics. MS1 and MS2 share one
# gate, and the PTAT voltage of the weak-inversion pair MA and MB across MS1
# sets their inversion level.
proc ::wurx::bias::cell {sizes} {
    variable outputs
    dict with sizes {}
    set ports {vdd inout vss inout}
    dict for {name kind} $outputs {
        lappend ports $name [expr {$kind eq "source" ? "out" : "in"}]
    }
    lappend ports acq out

    # Build the reference core
    set devices [concat [::wurx::detector::stack MA nmos ga ga vss vss $pair_w $pair_l 1 $pair_stack] \
        [::wurx::detector::stack MB nmos pg ga x vss $pair_w $pair_l $pair_fingers $pair_stack]]
    lappend devices {*}[::wurx::detector::stack MS2 nmos gs gs x vss $cascode_w $cascode_l 1 $cascode_top] \
        {*}[::wurx::detector::stack MS1 nmos x gs vss vss $cascode_w $cascode_l 1 $cascode_bottom] \
        {*}[mirror MP0 pmos pg pg vdd $sizes $mirror_w $pmos_stack] \
        {*}[mirror MP1 pmos gs pg vdd $sizes $mirror_w $pmos_stack] \
        {*}[mirror MP2 pmos ga pg vdd $sizes $mirror_w $pmos_stack]

    # Start the core from the zero-current state
    #
    # MSU pulls su high while the self-cascode's gate is low. MST then pulls
    # the PMOS diode down, so that the mirrors charge gs and ga, until MSD,
    # driven from gs, overcomes MSU. Sensing ga instead released MST at a few
    # nanoamps and left the core to creep up for 50 us.
    lappend devices {*}[::wurx::detector::stack MSU pmos su vss vdd vdd $pull_w $pull_l 1 $pull_stack] \
        [list MSD nmos {d su g gs s vss b vss} [list w $sense_w l $sense_l ng 1]] \
        [list MST nmos {d pg g su s vss b vss} [list w $kick_w l $kick_l ng 1]]

    # Mirror the outputs
    lappend devices {*}[mirror MPN pmos gn pg vdd $sizes $feed_w $pmos_stack] \
        {*}[mirror MND nmos gn gn vss $sizes $sink_w $nmos_stack]
    dict for {name kind} $outputs {
        set width [dict get $sizes ${name}_w]
        set device M[string toupper $name]
        if {$kind eq "source"} {
            lappend devices {*}[mirror $device pmos $name pg vdd $sizes $width $pmos_stack]
        } else {
            lappend devices {*}[mirror $device nmos $name gn vss $sizes $width $nmos_stack]
        }
    }

    # Time the acquisition window
    #
    # MPT charges CT from the core once it runs. The first inverter is long
    # to limit its current while CT crosses its threshold, and acq stays high
    # until then. MPT's fingers are 0.5 um wide, because with fingers of
    # 0.15 um the narrow-width effect made the window 18 % longer at 85 degC
    # and 17 % shorter at -40 degC than at 27 degC, against 12 % at 0.5 um.
    lappend devices {*}[::wurx::detector::stack MPT pmos tc pg vdd vdd $timer_w $timer_l 1 $timer_stack] \
        [list CT cap_cmim {c0 tc c1 vss} [list w $timer_cap_w l $timer_cap_l m 1]] \
        [list MTN1 nmos {d tn g tc s vss b vss} [list w $inverter_n_w l $inverter_l ng 1]] \
        [list MTP1 pmos {d tn g tc s vdd b vdd} [list w $inverter_p_w l $inverter_l ng 1]] \
        [list MTN2 nmos {d tb g tn s vss b vss} [list w $buffer_n_w l $buffer_l ng 1]] \
        [list MTP2 pmos {d tb g tn s vdd b vdd} [list w $buffer_p_w l $buffer_l ng 1]] \
        [list MTN3 nmos {d acq g tb s vss b vss} [list w $buffer_n_w l $buffer_l ng 1]] \
        [list MTP3 pmos {d acq g tb s vdd b vdd} [list w $buffer_p_w l $buffer_l ng 1]]
    return [dict create ports $ports devices $devices]
}

# Instantiate the cell
proc ::wurx::bias::instance {name netlist nets} {
    return [::wurx::instance $name $netlist wurx_bias $nets]
}

# Build the operating-point bench
#
# Hold the replica's port at its gate voltage at tt and every sink at a
# typical node voltage, so that the datasheet reads each output alone.
proc ::wurx::bias::op_bench {sizes} {
    set sources {
        {VDD vsource {p vdd m 0} {value "{vdd}"}}
        {VREP vsource {p irep m 0} {value 0.47}}
        {VLOAD vsource {p iload m 0} {value 0.7}}
        {VTH vsource {p ith m 0} {value 0.55}}
        {VAMP1 vsource {p iamp1 m 0} {value 0.3}}
        {VAMP2 vsource {p iamp2 m 0} {value 0.3}}
        {VCOMP vsource {p icomp m 0} {value 0.3}}
        {VCANC vsource {p icanc m 0} {value 0.3}}
    }
    set pins {vdd vdd vss 0 irep irep iload iload ith ith iamp1 iamp1 iamp2 iamp2 icomp icomp icanc icanc acq acq}
    return [dict create cell wurx_bias sources $sources pins $pins \
        control bench/wurx_bias_op.ctl \
        figures {irep_ua iload_ua ith_ua iamp1_ua iamp2_ua icomp_ua icanc_ua idd_ua acq_v} \
        results [op_results]]
}

# Express CACE results in SI
proc ::wurx::bias::op_results {} {
    variable targets
    set results [dict create irep {1e-6 * irep_ua} iload {1e-6 * iload_ua} supply {1e-6 * (idd_ua - irep_ua + ith_ua)} acq acq_v]
    foreach name {ith iamp1 iamp2 icomp icanc} {
        dict set results $name "1e-6 * ${name}_ua"
        dict set results ${name}_error "1e-6 * ${name}_ua / [dict get $targets $name] - 1"
    }
    return $results
}
