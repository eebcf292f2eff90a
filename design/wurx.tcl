# wurx design choices

set kit ihp-sg13g2
set limits signoff/wurx.limits.toml

# Detector sizes
#
# Provisional sizes from a DC sweep of one 0.25/10 um finger at tt with
# VDS = 0.6 V, where d2Id/dVg2 peaks at VGS = 0.462 V and 0.312 uA. The
# detector study of release 0.1 replaces them. The detector and its replica
# are built from the same finger, so that narrow-width effects cancel in
# their ratio.
set detector [dict create \
    finger_w 0.25 \
    l 10 \
    fingers 2 \
    replica_fingers 1 \
    peak_vgs 0.462 \
    finger_current_ua 0.312 \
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
    vref 0.6]

# Build the detector cell
#
# The load's diode input (iload) takes the bias share and the canceller's
# trim current, and the load mirrors it load_ratio times onto the drain.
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
            [list w $cap_w l $cap_l m $caps]]]
    return [dict create ports $ports devices $devices]
}

set cells [dict create wurx_detector [detector_cell $detector]]

# Operating-point bench of the detector
#
# The replica takes the current of its fingers at the peak, and the load
# input takes the detector's current over the load ratio, so that no current
# flows in the transimpedance resistor at balance. The gate is coupled to a
# grounded source through 10 pF, as by the off-chip network.
proc detector_op_bench {sizes} {
    dict with sizes {}
    set replica_ua [expr {$finger_current_ua * $replica_fingers}]
    set load_ua [expr {$finger_current_ua * $fingers / $load_ratio}]
    set sources {
        {VDD vsource {p vdd m 0} {value "{vdd}"}}
        {VRF vsource {p source m 0} {value 0}}
        {CCOUPLE capa {p source m rf} {value 10p}}
        {VREF vsource {p vref m 0} {value "{vref}"}}
        {IREP isource {p 0 m irep} {value "{irep}"}}
        {ILOAD isource {p iload m 0} {value "{iload}"}}
    }
    set pins {vdd vdd vss 0 rf rf vref vref irep irep iload iload vd vd}
    set params [list vref $vref irep ${replica_ua}u iload ${load_ua}u]
    return [dict create cell wurx_detector sources $sources pins $pins params $params \
        control bench/wurx_detector_op.ctl \
        figures {idet_ua iload_ua irep_ua idd_ua vgate_v vrep_v vd_v}]
}

set benches [dict create wurx_detector_op [detector_op_bench $detector]]
