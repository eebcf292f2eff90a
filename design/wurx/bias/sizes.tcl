# wurx_bias sizes

# Read the sizes that bin/burlix size chose
source [file join [file dirname [info script]] choice.tcl]

# Size the fixed parts of the cell
#
# Draw the self-cascode of the narrowest fingers, so that it runs near the
# detector's inversion level at about a hundred nanoamps. The law study
# chooses the pair and the self-cascode's lengths.
namespace eval ::wurx::bias {
    variable sizes [dict merge [dict create \
        cascode_w 0.15 \
        cascode_l 10 \
        mirror_w 1.0 \
        mirror_l 10 \
        pull_w 0.15 \
        pull_l 10 \
        pull_stack 24 \
        sense_w 0.15 \
        sense_l 10 \
        kick_w 0.15 \
        kick_l 2 \
        timer_w 0.5 \
        timer_l 10 \
        inverter_n_w 0.15 \
        inverter_p_w 0.5 \
        inverter_l 5 \
        buffer_n_w 0.3 \
        buffer_p_w 0.6 \
        buffer_l 0.5] $choice]

    variable kinds {
        pair_w length pair_l length pair_fingers count pair_stack count cascode_w length cascode_l length
        cascode_top count cascode_bottom count mirror_w length mirror_l length pmos_stack count
        nmos_stack count feed_w length sink_w length
        irep_w length iload_w length ith_w length iamp1_w length iamp2_w length icomp_w length icanc_w length
        pull_w length pull_l length pull_stack count sense_w length sense_l length kick_w length kick_l length
        timer_w length timer_l length timer_stack count timer_cap_w length timer_cap_l length
        inverter_n_w length inverter_p_w length inverter_l length buffer_n_w length buffer_p_w length
        buffer_l length
    }
}
