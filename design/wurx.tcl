# wurx design choices

set kit ihp-sg13g2
set limits signoff/wurx.limits.toml

# Detector sizes
#
# design/detector.tcl holds the study's choice of finger size, and the bias
# sits at bias_point times the peak of d2Id/dVg2 on its low-current side.
# make views derives the bias at every corner from these into
# build/design/detector_bias.tcl.
source [file join [file dirname [info script]] detector.tcl]
set detector [dict merge $detector_choice [dict create \
    bias_point 1.0 \
    load_finger_w 0.5 \
    load_l 10 \
    load_ratio 8 \
    resistor_w 0.5 \
    segment_l 38.92 \
    rt_segments 50 \
    feed_segments 25 \
    cap_w 26 \
    cap_l 26 \
    caps 2 \
    replica_caps 1 \
    vref 0.6]]

# Study of the detector's size
#
# The cell's budget of 1.2 uA holds the detector, its replica of half its
# size and the load's diode input, so the detector may take 1.2 / 1.625 uA.
set study [dict create \
    corner tt \
    budget_ua [expr {1.2 / (1 + 1 / 2.0 + 1 / 8.0)}] \
    fixed {{0.15 0.5} {0.15 1} {0.15 2} {0.15 5} {0.3 4} {0.6 8}} \
    lengths {2 4 6 8 10}]

# Build the detector cell
#
# The load's diode input (iload) takes the bias share and the canceller's
# trim current, and the load mirrors it load_ratio times onto the drain.
# CREP holds the replica's node still against the carrier that comes back
# through the feed. Without it a 2 MHz carrier reached the replica at half
# its amplitude, and its rectification lowered the gate's bias so that the
# detector gave 7 % less than at 1 GHz.
proc detector_cell {sizes} {
    dict with sizes {}
    set ports {vdd inout vss inout rf in vref in irep in iload in vd out}
    set devices [list \
        [list MDET nmos {d vd g rf s vss b vss} \
            [list w [expr {$finger_w * $fingers}] l $l ng $fingers]] \
        [list MREP nmos {d irep g irep s vss b vss} \
            [list w [expr {$finger_w * $replica_fingers}] l $l ng $replica_fingers]] \
        [list RFEED rppd {p irep m rf} \
            [list w $resistor_w l [expr {$segment_l * $feed_segments}] body vss]] \
        [list MLD pmos {d iload g iload s vdd b vdd} \
            [list w $load_finger_w l $load_l ng 1]] \
        [list MLOAD pmos {d vd g iload s vdd b vdd} \
            [list w [expr {$load_finger_w * $load_ratio}] l $load_l ng $load_ratio]] \
        [list RT rppd {p vd m vref} \
            [list w $resistor_w l [expr {$segment_l * $rt_segments}] body vss]] \
        [list CBYP cap_cmim {c0 vd c1 vss} \
            [list w $cap_w l $cap_l m $caps]] \
        [list CREP cap_cmim {c0 irep c1 vss} \
            [list w $cap_w l $cap_l m $replica_caps]]]
    return [dict create ports $ports devices $devices]
}

set cells [dict create wurx_detector [detector_cell $detector]]

# Operating-point bench of the detector
#
# The replica and the load input take the currents of the bias law at the
# bench's corner, so that no current flows in the transimpedance resistor at
# balance. The gate is coupled to a grounded source through 10 pF, as by
# the off-chip network. The parameters are substituted with the corner's
# bias law in the variable bias.
proc detector_op_bench {sizes} {
    set sources {
        {VDD vsource {p vdd m 0} {value "{vdd}"}}
        {VRF vsource {p source m 0} {value 0}}
        {CCOUPLE capa {p source m rf} {value 10p}}
        {VREF vsource {p vref m 0} {value "{vref}"}}
        {IREP isource {p 0 m irep} {value "{irep}"}}
        {ILOAD isource {p iload m 0} {value "{iload}"}}
    }
    set pins {vdd vdd vss 0 rf rf vref vref irep irep iload iload vd vd}
    set params [list vref [dict get $sizes vref] irep {[dict get $bias replica]} \
        iload "\[expr {\[dict get \$bias detector\] / [dict get $sizes load_ratio]}\]"]
    return [dict create cell wurx_detector sources $sources pins $pins params $params \
        control bench/wurx_detector_op.ctl \
        figures {idet_ua iload_ua irep_ua idd_ua vgate_v vrep_v vd_v}]
}

set benches [dict create wurx_detector_op [detector_op_bench $detector]]
