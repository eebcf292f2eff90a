# wurx_detector sizes

# Read the studies' choice
source [file join [file dirname [info script]] choice.tcl]

# Size the rest of the cell
#
# Build both resistors from rppd segments of one length, so that they share
# one array in the layout.
namespace eval ::wurx::detector {
    variable sizes [dict merge $choice [dict create \
        load_l 10 \
        resistor_w 0.5 \
        segment_l 38.92 \
        rt_segments 50 \
        feed_segments 25 \
        cap_w 26 \
        cap_l 26 \
        caps 2 \
        replica_caps 1 \
        bypass_w 0.5 \
        bypass_l 0.13 \
        vref 0.6]]

    variable kinds {
        finger_w length l length fingers count replica_fingers count replica_stack count
        load_finger_w length load_l length load_stack count diode_fingers count load_fingers count
        resistor_w length segment_l length rt_segments count feed_segments count
        cap_w length cap_l length caps count replica_caps count bypass_w length bypass_l length vref volts
    }
}
