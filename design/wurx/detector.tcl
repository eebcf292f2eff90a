# wurx_detector sizes, cell and benches

namespace eval ::wurx::detector {
    # Set drain voltage and step
    variable drain 0.6
    variable step 0.005

    # Set the 1 GHz carrier
    variable amplitude 0.02
    variable carrier 1e9
    variable points 100

    # Set the short-form carrier
    variable short_form 2e6
    variable short_points 20

    variable bias_file build/design/detector_bias.tcl

    # Set the least coupling capacitor at rf
    variable coupling 10p

    # Draw the same seeds as sign-off
    variable seeds 40

    # Name what the sign-off figures depend on
    variable signoff_inputs {build/netlist/wurx_detector.spice build/design/detector_bias.tcl
        layout/wurx_detector.tcl layout/magic.tcl layout/extblock.py}
    variable bench_settings {drain step amplitude carrier points short_form short_points coupling seeds}
}

# Read the chosen finger
source [file join [file dirname [info script]] detector_size.tcl]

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

    # Give the detector 1.2 / 1.625 uA, because the cell's 1.2 uA budget also
    # feeds its half-size replica and the load's diode input.
    variable study [dict create \
        corner tt \
        budget_ua [expr {1.2 / (1 + 1 / 2.0 + 1 / 8.0)}] \
        fixed {{0.15 0.5} {0.15 1} {0.15 2} {0.15 5} {0.3 4} {0.6 8}} \
        lengths {2 4 6 8 10}]
}

# Set the cell study
#
# Start each variant from the cell of release 0.1 and change only the keys it
# names. Hold the cell's transistors to 300 um² of gate, its share of the
# receiver's 5,000 um² for transistors and wiring. Ask for ten gate time
# constants within 75 us at tt with the feed bypassed, so that ff_hot, where
# the replica's gm/ID is lowest, still leaves the start-up timer room below
# 150 us. That needs a replica of about half the detector's current, so the
# cell's budget is 1.8 uA rather than the 1.2 uA of release 0.1.
namespace eval ::wurx::detector {
    variable acquisition_coupling 20p
    variable cell_study [dict create \
        corner tt \
        budget_ua 1.8 \
        gate_um2 300 \
        acquisition_us 75 \
        base {replica_fingers 1 replica_stack 1 load_finger_w 0.5 load_stack 1 diode_fingers 1 load_fingers 8} \
        variants {
            {built {}}
            {mirror_4 {diode_fingers 2}}
            {mirror_2 {diode_fingers 4}}
            {load_area_4 {load_finger_w 1.0 load_stack 2}}
            {mirror_4_area_4 {diode_fingers 2 load_finger_w 1.0 load_stack 2}}
            {mirror_2_area_4 {diode_fingers 4 load_finger_w 1.0 load_stack 2}}
            {mirror_2_area_9 {diode_fingers 4 load_finger_w 1.5 load_stack 3}}
            {replica_long_2 {diode_fingers 4 load_finger_w 1.0 load_stack 2 replica_stack 2}}
            {replica_long_3 {diode_fingers 4 load_finger_w 1.0 load_stack 2 replica_stack 3}}
            {replica_area_4 {diode_fingers 4 load_finger_w 1.0 load_stack 2 replica_fingers 2 replica_stack 2}}
            {replica_long_3_area_9 {diode_fingers 4 load_finger_w 1.5 load_stack 3 replica_stack 3}}
            {replica_three_quarter {diode_fingers 4 load_finger_w 1.0 load_stack 2 replica_fingers 3 replica_stack 2}}
            {replica_full {diode_fingers 4 load_finger_w 1.0 load_stack 2 replica_fingers 2 replica_stack 1}}
            {replica_full_area_2 {diode_fingers 4 load_finger_w 1.0 load_stack 2 replica_fingers 4 replica_stack 2}}
        } \
        couplings {2p 5p 10p 20p} \
        feeds {25 50 100}]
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

# Study the detector's size
#
# Sweep every candidate for its own peak, because the tables hold fingers of
# 1 um and narrow fingers carry a different current per um.
proc ::wurx::detector::study {corner tables budget fixed lengths folder} {
    set table [::burlix::table::load [::burlix::table::file_name $tables sg13_lv_nmos [dict get $corner name]]]

    # Size the budget candidates
    set candidates $fixed
    foreach l $lengths {
        set w [::burlix::peak::table_width $table $l $budget]
        set found [::burlix::peak::sweep_peak sg13_lv_nmos [format %.2f $w] $l 1 $corner $folder/size-$l]
        set w [expr {max(0.15, floor(100 * $w * $budget / [dict get $found current]) / 100.0)}]
        while {$w > 0.15} {
            set found [::burlix::peak::sweep_peak sg13_lv_nmos $w $l 1 $corner $folder/size-$l]
            if {[dict get $found current] <= $budget} break
            set w [expr {round(100 * $w - 1) / 100.0}]
        }
        if {[list $w $l] ni $candidates} {
            lappend candidates [list $w $l]
        }
    }

    # Measure candidates at their peaks
    set rows {}
    foreach candidate $candidates {
        lassign $candidate w l
        if {$l > 10} {
            error "burlix: $w/$l um lies beyond the model's valid length of 10 um"
        }
        set name [string map {. p} ${w}_$l]
        puts "burlix: study of $w/$l um"
        set found [::burlix::peak::sweep_peak sg13_lv_nmos $w $l 1 $corner $folder/peak-$name]
        set measured [::burlix::peak::device_step sg13_lv_nmos $w $l 1 [dict get $found vgs] $corner $folder/step-$name]
        lappend rows [dict create w $w l $l vgs [dict get $found vgs] current [dict get $found current] \
            d2 [dict get $found d2] step [dict get $measured step] nqs_ratio [dict get $measured nqs_ratio] \
            noise [dict get $measured noise] \
            ratio [::burlix::measure::ratio "step over noise" [dict get $measured step] [dict get $measured noise]] \
            fits [expr {[dict get $found current] <= $budget && [dict get $measured nqs_ratio] >= 0.9}]]
    }
    return [list $rows [choose $rows]]
}

# Choose the best fitting row
proc ::wurx::detector::choose {rows {key ratio} {refusal "no candidate fits the detector's budget with nqs_ratio of 0.9 or more"}} {
    set best ""
    foreach row $rows {
        if {![dict get $row fits]} continue
        if {$best eq "" || [dict get $row $key] > [dict get $best $key]} {
            set best $row
        }
    }
    if {$best eq ""} {
        error "burlix: $refusal"
    }
    return $best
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

# Find the replica's conductance at a gate voltage
#
# Take the diode stack's current 1 mV either side, and return it with the
# current at the middle.
proc ::wurx::detector::replica_conductance {corner sizes vgs folder} {
    dict with sizes {}
    set currents {}
    foreach offset {-1e-3 1e-3} {
        lappend currents [expr {$replica_fingers * [::burlix::peak::diode_current sg13_lv_nmos $finger_w $l \
            [expr {$vgs + $offset}] $corner $folder $replica_stack]}]
    }
    lassign $currents low high
    set conductance [expr {($high - $low) / 2e-3}]
    if {![::burlix::is_decimal $conductance] || $conductance <= 0} {
        error "burlix: the replica's conductance at $vgs V is not positive ($conductance S)"
    }
    return [dict create current [expr {sqrt($high * $low)}] conductance $conductance]
}

# Find ten gate time constants with the feed bypassed
#
# Take the replica's conductance at its bias and the capacitance at the gate
# with the largest coupling capacitor that the datasheet allows, because the
# start-up timer must hold acquisition for ten of these within 150 us.
proc ::wurx::detector::acquisition_time {corner sizes law folder} {
    variable acquisition_coupling
    dict with sizes {}
    set conductance [dict get [replica_conductance $corner $sizes [dict get $law vgs] $folder/replica] conductance]
    set lines [list "vc c 0 dc 0 ac 1" "XC c 0 cap_cmim w=${cap_w}u l=${cap_l}u m=$replica_caps" .control \
        "ac lin 1 1e3 1e3" "let capacitance = mag(i(vc)) / (2 * pi * 1e3)" "echo capacitance = \$&capacitance" .endc]
    set deck [::burlix::ngspice::deck "replica capacitor" [::burlix::kit::header $corner] [list [join $lines \n]]]
    set found [::burlix::ngspice::run $folder/capacitor $deck {capacitance}]
    set capacitance [expr {[string map {p e-12} $acquisition_coupling] + [dict get $found capacitance]}]
    return [expr {10 * $capacitance / $conductance}]
}

# Measure one variant of the cell
proc ::wurx::detector::study_variant {corner sizes folder {coupling ""}} {
    set law [dict get [bias_law $sizes [list $corner] $folder/law] [dict get $corner name]]
    set netlist [variant_netlist $sizes $folder/netlist]
    set figures [detnoise [::burlix::kit::header $corner] $netlist $sizes $law $folder/bench $coupling]
    set current [expr {[dict get $law detector] * (1 + 1 / [load_ratio $sizes]) + [dict get $law replica]}]
    set acquisition [acquisition_time $corner $sizes $law $folder/acquisition]
    return [dict merge $figures [dict create current_ua [expr {1e6 * $current}] \
        gate_um2 [gate_area $sizes] vd_offset_mv [expr {1e3 * ([dict get $figures vd_v] - [dict get $sizes vref])}] \
        acquisition_us [expr {1e6 * $acquisition}]]]
}

# Study the cell around the detector
#
# Judge each variant by its step over the cell's own output noise from 10 Hz
# to 20 kHz. A variant fits when its current and gate area are within the
# budgets and the replica holds vd within 5 mV of vref.
proc ::wurx::detector::cell_study_rows {corner sizes settings folder} {
    set rows {}
    foreach variant [dict get $settings variants] {
        lassign $variant name changes
        set trial [dict merge $sizes [dict get $settings base] $changes]
        puts "burlix: cell study of $name"
        set figures [study_variant $corner $trial $folder/$name]
        lappend rows [dict merge $figures [dict create name $name sizes $trial \
            fits [cell_fits $figures $settings]]]
    }
    return $rows
}

# Judge a variant against the budgets
proc ::wurx::detector::cell_fits {figures settings} {
    foreach key {current_ua gate_um2 vd_offset_mv acquisition_us} {
        ::burlix::measure::finite "the variant's $key" [dict get $figures $key]
    }
    return [expr {[dict get $figures current_ua] <= [dict get $settings budget_ua]
        && [dict get $figures gate_um2] <= [dict get $settings gate_um2]
        && abs([dict get $figures vd_offset_mv]) < 5
        && [dict get $figures acquisition_us] <= [dict get $settings acquisition_us]}]
}

# Choose the best fitting variant
proc ::wurx::detector::choose_cell {rows} {
    return [choose $rows step_over_noise "no cell variant fits the detector's current and area budgets"]
}

# Sweep the coupling capacitor and the feed
#
# Find the least coupling capacitor whose noise lies within 5 % of that at
# 20 pF, the largest that the datasheet allows.
proc ::wurx::detector::coupling_rows {corner sizes settings folder} {
    set rows {}
    foreach segments [dict get $settings feeds] {
        foreach coupling [dict get $settings couplings] {
            set trial [dict merge $sizes [dict create feed_segments $segments]]
            puts "burlix: cell study of the feed of $segments segments with $coupling at rf"
            set figures [study_variant $corner $trial $folder/feed-$segments-$coupling $coupling]
            lappend rows [dict create feed_segments $segments coupling $coupling \
                feed_ohm [expr {$segments * [dict get $sizes segment_l] / [dict get $sizes resistor_w] * 260}] \
                noise_uv [dict get $figures noise_uv] step_over_noise [dict get $figures step_over_noise]]
        }
    }
    return $rows
}

proc ::wurx::detector::least_coupling {rows segments} {
    set widest ""
    foreach row $rows {
        if {[dict get $row feed_segments] == $segments && [dict get $row coupling] eq "20p"} {
            set widest [dict get $row noise_uv]
        }
    }
    if {$widest eq ""} {
        error "burlix: the coupling sweep has no run at 20p for a feed of $segments segments"
    }
    set least ""
    foreach row $rows {
        if {[dict get $row feed_segments] != $segments} continue
        set farads [::burlix::measure::finite "a coupling capacitor" [string map {p e-12} [dict get $row coupling]]]
        if {[dict get $row noise_uv] <= 1.05 * $widest && ($least eq "" || $farads < $least)} {
            set least $farads
        }
    }
    return $least
}

# Weigh a sampled gate bias
#
# Drop the replica's and the feed's noise, which a held gate no longer sees,
# and find the droop of the held gate on 20 pF from the detector's gate
# current at ff_hot.
proc ::wurx::detector::sampled_gate {row corners sizes folder} {
    set kept 0.0
    dict for {figure value} $row {
        if {[regexp {^noise_(.+)_uv$} $figure -> device] && ![string match mrep* $device]
                && $device ne "rfeed"} {
            set kept [expr {$kept + $value ** 2}]
        }
    }
    set hot [::burlix::kit::corner $corners ff_hot]
    set law [dict get [bias_law $sizes [list $hot] $folder/law] ff_hot]
    set lines [list "vgate g 0 [dict get $law vgs]" "vdrain d 0 [dict get $sizes vref]" \
        "XM1 d g 0 0 sg13_lv_nmos w=[expr {[dict get $sizes finger_w] * [dict get $sizes fingers]}]u l=[dict get $sizes l]u ng=[dict get $sizes fingers] m=1" \
        ".options reltol=1e-7 abstol=1e-16" .control op "let leakage = -i(vgate)" "echo leakage = \$&leakage" .endc]
    set deck [::burlix::ngspice::deck "detector gate leakage" [::burlix::kit::header $hot] [list [join $lines \n]]]
    set leakage [dict get [::burlix::ngspice::run $folder/leakage $deck {leakage}] leakage]
    return [dict create noise_uv [expr {sqrt($kept)}] \
        step_over_noise [expr {1e3 * [dict get $row step_mv] / sqrt($kept)}] \
        leakage_pa [expr {1e12 * abs($leakage)}] droop_mv_per_ms [expr {abs($leakage) / 20e-12 * 1e-3 * 1e3}]]
}

# Split the choice into fingers
proc ::wurx::detector::size_cell {choice} {
    set fingers 2
    return [dict create finger_w [expr {round(100.0 * [dict get $choice w] / $fingers) / 100.0}] \
        l [dict get $choice l] fingers $fingers replica_fingers 1]
}

# Run and record the study
proc ::wurx::detector::write_study {design folder {runs build/runs}} {
    variable study
    set corner [::burlix::kit::corner [::burlix::kit::corners [dict get $design limits]] \
        [dict get $study corner]]
    set budget [expr {1e-6 * [dict get $study budget_ua]}]
    lassign [study $corner build/tables $budget [dict get $study fixed] \
        [dict get $study lengths] $runs/study] rows choice
    set sizes [size_cell $choice]

    # Study the cell around the finger
    variable cell_study
    variable coupling
    set corners [::burlix::kit::corners [dict get $design limits]]
    set cell_rows [cell_study_rows $corner [dict merge $::wurx::detector::sizes $sizes] $cell_study \
        $runs/cell_study]
    set best [choose_cell $cell_rows]
    set chosen [dict get $best sizes]
    set coupling_rows [coupling_rows $corner $chosen $cell_study $runs/coupling]
    set least [least_coupling $coupling_rows [dict get $chosen feed_segments]]
    set design_coupling [string map {p e-12} $coupling]
    if {$least eq "" || $least > $design_coupling * 1.0001} {
        error "burlix: the cell's noise needs a coupling capacitor of [expr {$least eq "" ? "more than 20 pF" : $least}], above the datasheet's $coupling"
    }
    set sampled [sampled_gate $best $corners $chosen $runs/sampled]
    foreach key {replica_fingers replica_stack load_finger_w load_stack diode_fingers load_fingers} {
        dict set sizes $key [dict get $chosen $key]
    }
    write_cell_study [file join $folder detector_cell_study.rst] $cell_rows $best $coupling_rows $sampled

    # Write the choice
    set lines [list "# Detector size" "#" \
        "# Generated by bin/burlix study from the detector study and the cell study. Run" \
        "# make study and make save-study to renew it, rather than editing it." "" \
        "namespace eval ::wurx::detector \{" "    variable choice \{"]
    dict for {key value} $sizes { lappend lines "        $key $value" }
    lappend lines "    \}" "\}"
    ::burlix::write_text [file join $folder detector_size.tcl] "[join $lines \n]\n"

    # Write the table as data
    set lines [list [join {w_um l_um vgs_v current_a d2_a_per_v2 step_a nqs_ratio noise_a ratio fits} \t]]
    foreach row $rows {
        set values {}
        foreach key {w l vgs current d2 step nqs_ratio noise ratio fits} {
            lappend values [dict get $row $key]
        }
        lappend lines [join $values \t]
    }
    ::burlix::write_text [file join $folder detector_study.tsv] "[join $lines \n]\n"

    # Write the document table
    set lines [list ".. Generated by bin/burlix study. Run make study and make save-study to renew it." "" \
        ".. list-table::" "   :header-rows: 1" "" "   * - W/L (um)" "     - Current at the peak" \
        "     - (d2Id/dVg2)/Id" "     - Step at 20 mV" "     - nqs_ratio" "     - Noise, 10 Hz to 20 kHz" \
        "     - Step over noise" "     - Fits"]
    foreach row $rows {
        set mark [expr {[dict get $row w] == [dict get $choice w] && [dict get $row l] == [dict get $choice l] ? " (chosen)" : ""}]
        lappend lines "   * - [dict get $row w]/[dict get $row l]$mark" \
            [format "     - %.3f uA" [expr {1e6 * [dict get $row current]}]] \
            [format "     - %.1f 1/V²" [expr {[dict get $row d2] / [dict get $row current]}]] \
            [format "     - %.2f nA" [expr {1e9 * [dict get $row step]}]] \
            [format "     - %.3f" [dict get $row nqs_ratio]] \
            [format "     - %.3f nA rms" [expr {1e9 * [dict get $row noise]}]] \
            [format "     - %.1f" [dict get $row ratio]] \
            "     - [expr {[dict get $row fits] ? "yes" : "no"}]"
    }
    ::burlix::write_text [file join $folder detector_study_table.rst] "[join $lines \n]\n"
    return [list $rows $choice $sizes]
}

# Write the cell study's tables
proc ::wurx::detector::write_cell_study {path rows best coupling_rows sampled} {
    set lines [list ".. Generated by bin/burlix study. Run make study and make save-study to renew it." "" \
        ".. list-table::" "   :header-rows: 1" "" "   * - Variant" "     - Mirror" "     - Load stack" \
        "     - Replica" "     - Cell current" "     - Gate area" "     - Step at vd" \
        "     - Noise, 10 Hz to 20 kHz" "     - Step over noise" "     - Ten gate time constants" "     - Fits"]
    foreach row $rows {
        set sizes [dict get $row sizes]
        set mark [expr {[dict get $row name] eq [dict get $best name] ? " (chosen)" : ""}]
        lappend lines "   * - [string map {_ { }} [dict get $row name]]$mark" \
            "     - 1:[expr {[dict get $sizes load_fingers] / [dict get $sizes diode_fingers]}]" \
            "     - [dict get $sizes load_stack] x [dict get $sizes load_finger_w]/[dict get $sizes load_l] um" \
            "     - [dict get $sizes replica_fingers] x [dict get $sizes replica_stack] x [dict get $sizes finger_w]/[dict get $sizes l] um" \
            [format "     - %.3f uA" [dict get $row current_ua]] \
            [format "     - %.0f um²" [dict get $row gate_um2]] \
            [format "     - %.2f mV" [dict get $row step_mv]] \
            [format "     - %.0f uV rms" [dict get $row noise_uv]] \
            [format "     - %.1f" [dict get $row step_over_noise]] \
            [format "     - %.0f us" [dict get $row acquisition_us]] \
            "     - [expr {[dict get $row fits] ? "yes" : "no"}]"
    }
    lappend lines "" ".. list-table::" "   :header-rows: 1" "" "   * - Feed" "     - Coupling at rf" \
        "     - Noise, 10 Hz to 20 kHz" "     - Step over noise"
    foreach row $coupling_rows {
        lappend lines [format "   * - %.0f kOhm" [expr {1e-3 * [dict get $row feed_ohm]}]] \
            "     - [string map {p { pF}} [dict get $row coupling]]" \
            [format "     - %.0f uV rms" [dict get $row noise_uv]] \
            [format "     - %.1f" [dict get $row step_over_noise]]
    }
    lappend lines "" ".. list-table::" "   :header-rows: 1" "" "   * - Sampled gate" \
        "     - Noise, 10 Hz to 20 kHz" "     - Step over noise" "     - Gate current at ff_hot" \
        "     - Droop on 20 pF" \
        "   * - [string map {_ { }} [dict get $best name]] with its gate held" \
        [format "     - %.0f uV rms" [dict get $sampled noise_uv]] \
        [format "     - %.1f" [dict get $sampled step_over_noise]] \
        [format "     - %.0f pA" [dict get $sampled leakage_pa]] \
        [format "     - %.1f mV/ms" [dict get $sampled droop_mv_per_ms]]
    ::burlix::write_text $path "[join $lines \n]\n"
}

# Draw the study
proc ::wurx::detector::plot_study {table folder} {
    if {[auto_execok gnuplot] eq ""} {
        error "burlix: gnuplot is not installed, so no plot can be drawn"
    }
    if {![file readable $table]} {
        error "burlix: $table is missing (make study writes it)"
    }
    file mkdir $folder
    set png [file join $folder detector_study.png]
    set script [list "set terminal pngcairo size 640,440 font ',10' noenhanced" "set output '$png'" \
        "set grid" "set key left top" "set logscale x" "set xrange \[0.3:15\]" "set offsets 0, 0, graph 0.1, 0" \
        "set title 'Detector study at tt, 20 mV carrier, noise 10 Hz to 20 kHz'" \
        "set xlabel 'L (um)'" "set ylabel 'rectified step over drain noise'" \
        "plot '$table' every ::1 using 2:(\$10 == 1 ? \$9 : 1/0):(sprintf('%g/%g', \$1, \$2)) with labels point pt 7 offset 0,1 title 'within the budget', \\" \
        "     '$table' every ::1 using 2:(\$10 == 0 ? \$9 : 1/0):(sprintf('%g/%g', \$1, \$2)) with labels point pt 6 offset 0,-1 title 'over the budget'"]
    set path [file join $folder detector_study.gp]
    ::burlix::write_text $path "[join $script \n]\n"
    if {[catch {exec gnuplot $path 2>@1} message]} {
        error "burlix: gnuplot failed on $path: $message"
    }
    return $png
}

# Instantiate the cell
proc ::wurx::detector::instance {name netlist nets} {
    return [::wurx::instance $name $netlist wurx_detector $nets]
}

# Switch the detector to the RF model
#
# Match gates on rf and on its pieces (rf__*) in an extracted netlist. Leave
# the replica on the default model, because at its low drain voltage the RF
# model's DC current differs and moved the bias by 25 % of current.
proc ::wurx::detector::rf_model {netlist} {
    set lines {}
    set changed 0
    foreach line [split $netlist \n] {
        set words [regexp -inline -all {\S+} $line]
        set gate [lindex $words 2]
        if {[string match -nocase x* [lindex $words 0]] && [lindex $words 5] eq "sg13_lv_nmos"
            && ($gate eq "rf" || [string match rf__* $gate])} {
            append line " rfmode=1"
            incr changed
        }
        lappend lines $line
    }
    if {$changed == 0} {
        error "burlix: the netlist has no NMOS with its gate on rf"
    }
    return [join $lines \n]
}

# Size the load's sink resistor
#
# Put the bias law's load current through it at 0.6 V, near the diode's own
# voltage, so that the load runs near its bias.
proc ::wurx::detector::load_sink {bias} {
    return [format %.6g [expr {0.6 / [dict get $bias load]}]]
}

# Sweep the gate with the drain held
#
# Run the load from a resistor to ground, because with its input tied off
# the nets inside its stacks float, and with an ideal current sink the
# extracted cell's operating point needed every convergence aid. vref sits at
# the drain voltage, so RT carries nothing, and the detector's current is the
# drain source's plus the load's, which is the supply's less the resistor's.
proc ::wurx::detector::cell_sweep {header netlist bias folder} {
    variable drain
    variable step
    set nets {vdd vdd vss 0 rf rf vref vd irep irep iload iload vd vd acq 0}
    set replica [dict get $bias replica]
    set sink [load_sink $bias]
    set lines [list "vsupply vdd 0 {vdd}" "vdrain vd 0 $drain" "vgate rf 0 dc 0.45" \
        "ireplica 0 irep $replica" "rload iload 0 $sink" [instance x1 $netlist $nets] \
        ".options reltol=1e-7 abstol=1e-13 vntol=1e-9" .control \
        "dc vgate 0.2 0.8 $step" "let idet = -i(vdrain) - i(vsupply) - v(iload) / $sink" \
        "wrdata sweep.txt idet" "echo swept = 1" .endc]
    set deck [::burlix::ngspice::deck "detector sweep" $header [list $netlist [join $lines \n]]]
    ::burlix::ngspice::run $folder $deck {swept}
    lassign [::burlix::peak::read_pairs [file join $folder sweep.txt]] xs ids
    return [::burlix::peak::curve_peak $xs $ids]
}

# Find the replica's gate voltage
proc ::wurx::detector::cell_bias {header netlist sizes bias folder} {
    variable drain
    set replica [dict get $bias replica]
    set load [dict get $bias load]
    set nets {vdd vdd vss 0 rf rf vref vref irep irep iload iload vd vd acq 0}
    set lines [list "vsupply vdd 0 {vdd}" "vreference vref 0 $drain" "vsource source 0 0" \
        "ccouple source rf 10p" "ireplica 0 irep $replica" "iload iload 0 $load" \
        [instance x1 $netlist $nets] ".options reltol=1e-7 abstol=1e-13 vntol=1e-9" .control op \
        "let vgate = v(rf)" "let vdrain = v(vd)" "echo vgate = \$&vgate" "echo vdrain = \$&vdrain" .endc]
    set deck [::burlix::ngspice::deck "detector bias" $header [list $netlist [join $lines \n]]]
    return [::burlix::ngspice::run $folder $deck {vgate vdrain}]
}

# Search a staircase of gate biases
#
# Take each copy's difference from the copy without carrier inside ngspice
# and print it with twelve digits, because a measure prints seven, which
# left the rectified current in steps of 0.1 pA against a top at ff_hot that
# changes by 1 pA over the search.
#
# Subtract a third copy without carrier rather than the DC sweep, because
# each bias step drives the slow nodes of the extracted resistors, whose
# coupling to the drain carried up to 0.8 nA. Average each bias over eight
# periods, because five left the curve ragged by 2 pA near a top that
# changes by about 10 pA. Solve with ngspice's own sparse solver, because on
# the extracted cell with its load running KLU cut the time step below 1 ps
# at ss_cold and fs and took hours, while this one takes minutes.
proc ::wurx::detector::cell_search {header netlist bias biases frequency points folder {settle 2} {average 8}} {
    variable drain
    variable amplitude
    set period [expr {1.0 / $frequency}]
    set tstep [expr {$period / $points}]
    set window [expr {($settle + $average) * $period}]
    set edge [expr {min(100e-12, 0.1 * $period)}]
    set replica [dict get $bias replica]
    set sink [load_sink $bias]

    # Build the bias staircase
    set pwl [list 0 [lindex $biases 0]]
    set k 0
    foreach bias $biases {
        if {$k > 0} {
            lappend pwl [expr {$k * $window}] [lindex $biases [expr {$k - 1}]] \
                [expr {$k * $window + $edge}] $bias
        }
        incr k
    }
    set finish [expr {[llength $biases] * $window}]

    # Drive three cell copies
    set lines [list "vbias bias 0 pwl([join $pwl])" \
        "vplus rfp bias sin(0 $amplitude $frequency)" "vminus rfn bias sin(0 -$amplitude $frequency)" \
        "vzero rfz bias 0"]
    foreach side {p n z} {
        lappend lines "vdrain$side vd$side 0 $drain" "ireplica$side 0 irep$side $replica" \
            "vsupply$side vdd$side 0 {vdd}" "rload$side iload$side 0 $sink" \
            [instance x$side $netlist [list vdd vdd$side vss 0 rf rf$side vref vd$side irep irep$side \
                iload iload$side vd vd$side acq 0]]
    }
    lappend lines ".options reltol=1e-5 abstol=1e-12 vntol=1e-9" .control "set numdgt=12" \
        "tran $tstep $finish 0 $tstep"

    # Average each copy per bias
    set names {}
    for {set k 0} {$k < [llength $biases]} {incr k} {
        set from [expr {$k * $window + $settle * $period}]
        set to [expr {($k + 1) * $window}]
        foreach {name side} {plus p minus n still z} {
            lappend lines "meas tran $name$k avg i(vdrain$side) from=$from to=$to"
            lappend names $name$k
        }
        lappend lines "meas tran supply$k avg i(vsupplyz) from=$from to=$to" \
            "meas tran sink$k avg v(iloadz) from=$from to=$to" \
            "let rise$k = plus$k - still$k" "let fall$k = minus$k - still$k" "print rise$k fall$k"
        lappend names supply$k sink$k rise$k fall$k
    }
    lappend lines .endc
    set deck [::burlix::ngspice::deck "detector search" $header [list $netlist [join $lines \n]]]
    set figures [::burlix::ngspice::run $folder $deck $names]
    set steps {}
    set currents {}
    for {set k 0} {$k < [llength $biases]} {incr k} {
        lappend steps [::burlix::measure::rectified [dict get $figures rise$k] [dict get $figures fall$k] 0]
        lappend currents [expr {-[dict get $figures still$k] - [dict get $figures supply$k]
            - [dict get $figures sink$k] / $sink}]
    }
    return [list $steps $currents]
}

# Check the bias by search
proc ::wurx::detector::detbias {header netlist sizes law folder {reach 3}} {
    variable step
    variable carrier
    variable points
    set sweep [cell_sweep $header $netlist $law $folder/sweep]
    set bias [cell_bias $header $netlist $sizes $law $folder/bias]

    # Centre on the sweep's peak
    set xs [dict get $sweep xs]
    set centre 0
    for {set k 0} {$k < [llength $xs]} {incr k} {
        if {abs([lindex $xs $k] - [dict get $sweep vgs]) < abs([lindex $xs $centre] - [dict get $sweep vgs])} {
            set centre $k
        }
    }
    set first [expr {$centre - $reach}]
    set last [expr {$centre + $reach}]
    if {$first < 0 || $last >= [llength $xs]} {
        error "burlix: the d2Id/dVg2 peak at [dict get $sweep vgs] V lies too near the end of the sweep"
    }

    # Search the nearby biases
    set biases [lrange $xs $first $last]
    lassign [cell_search $header $netlist $law $biases $carrier $points $folder/search] rectified
    set best [::burlix::peak::fit_peak $biases $rectified 3]
    set search [dict get $best x]
    return [dict create \
        steps_off [::burlix::measure::steps_off [dict get $bias vgate] $search $step] \
        sweep_steps_off [::burlix::measure::steps_off [dict get $sweep vgs] $search $step] \
        vgate_v [dict get $bias vgate] \
        vpeak_sweep_v [dict get $sweep vgs] \
        vpeak_search_v $search \
        step_na [expr {1e9 * [dict get $best y]}] \
        idet_ua [expr {1e6 * [dict get $sweep current]}] \
        irep_ua [expr {1e6 * [dict get $law replica]}] \
        vd_v [dict get $bias vdrain] \
        biases $biases rectified $rectified]
}

# Rectify at the cell's own bias
#
# Couple the carrier through 10 pF, as the off-chip network does, so that the
# replica and feed set the bias as in the receiver.
proc ::wurx::detector::cell_rectified {header netlist bias frequency points settle average folder} {
    variable drain
    variable amplitude
    set period [expr {1.0 / $frequency}]
    set tstep [expr {$period / $points}]
    set from [expr {$settle * $period}]
    set finish [expr {($settle + $average) * $period}]
    set lines [list "vplus sp 0 sin(0 $amplitude $frequency)" \
        "vminus sn 0 sin(0 -$amplitude $frequency)" "vzero sz 0 0"]
    set sink [load_sink $bias]
    foreach side {p n z} {
        lappend lines "ccouple$side s$side rf$side 10p" "vdrain$side vd$side 0 $drain" \
            "ireplica$side 0 irep$side [dict get $bias replica]" \
            "vsupply$side vdd$side 0 {vdd}" "rload$side iload$side 0 $sink" \
            [instance x$side $netlist [list vdd vdd$side vss 0 rf rf$side vref vd$side irep irep$side \
                iload iload$side vd vd$side acq 0]]
    }
    lappend lines ".options reltol=1e-5 abstol=1e-12 vntol=1e-9 klu" .control \
        "tran $tstep $finish 0 $tstep" \
        "meas tran plus avg i(vdrainp) from=$from to=$finish" \
        "meas tran minus avg i(vdrainn) from=$from to=$finish" \
        "meas tran still avg i(vdrainz) from=$from to=$finish" \
        "meas tran supply avg i(vsupplyz) from=$from to=$finish" \
        "meas tran sink avg v(iloadz) from=$from to=$finish" .endc
    set deck [::burlix::ngspice::deck "detector carrier" $header [list $netlist [join $lines \n]]]
    set figures [::burlix::ngspice::run $folder $deck {plus minus still supply sink}]
    return [dict create \
        rectified [::burlix::measure::rectified [dict get $figures plus] [dict get $figures minus] \
            [dict get $figures still]] \
        idet [expr {-[dict get $figures still] - [dict get $figures supply] - [dict get $figures sink] / $sink}]]
}

# Measure the output ripple
#
# Read the last period after 10 us, five RT-CBYP time constants. The DC level
# drifts for tens of microseconds as the carrier shifts the gate through the
# coupling capacitor and the feed, but the ripple does not.
proc ::wurx::detector::cell_ripple {header netlist sizes bias frequency points folder {settle 10e-6}} {
    variable amplitude
    set period [expr {1.0 / $frequency}]
    set tstep [expr {$period / $points}]
    set periods [expr {int(ceil($settle / $period)) + 1}]
    set finish [expr {$periods * $period}]
    set from [expr {$finish - $period}]
    set load [dict get $bias load]
    set lines [list "vsupply vdd 0 {vdd}" "vcarrier source 0 sin(0 $amplitude $frequency)" \
        "ccouple source rf 10p" "vreference vref 0 [dict get $sizes vref]" \
        "ireplica 0 irep [dict get $bias replica]" "iload iload 0 $load" \
        [instance x1 $netlist {vdd vdd vss 0 rf rf vref vref irep irep iload iload vd vd acq 0}] \
        ".options reltol=1e-5 abstol=1e-12 vntol=1e-9 klu" .control \
        "tran $tstep $finish 0 $tstep" \
        "meas tran top max v(vd) from=$from to=$finish" \
        "meas tran bottom min v(vd) from=$from to=$finish" .endc]
    set deck [::burlix::ngspice::deck "detector ripple" $header [list $netlist [join $lines \n]]]
    set figures [::burlix::ngspice::run $folder $deck {top bottom}]
    return [dict create ripple_mv [expr {1000 * [::burlix::measure::swing [dict get $figures top] \
        [dict get $figures bottom]]}]]
}

# Compare the two carriers
proc ::wurx::detector::carrier {header netlist sizes bias folder} {
    variable carrier
    variable points
    variable short_form
    variable short_points
    set fast [cell_rectified $header $netlist $bias $carrier $points 3 10 $folder/fast]
    set short [cell_rectified $header $netlist $bias $short_form $short_points 3 10 $folder/short]
    set ripple [cell_ripple $header $netlist $sizes $bias $short_form $short_points $folder/ripple]
    return [dict create \
        carrier_ratio [::burlix::measure::ratio carrier_ratio [dict get $short rectified] [dict get $fast rectified]] \
        ripple_mv [dict get $ripple ripple_mv] \
        rectified_na [expr {1e9 * [dict get $fast rectified]}] \
        short_form_na [expr {1e9 * [dict get $short rectified]}] \
        idet_ua [expr {1e6 * [dict get $fast idet]}]]
}

# Compare the RF model with the default
#
# Drive the gate at the replica's bias, because with the RF model on the
# floating gate node the detector settled to 25 % more DC current. Settle for
# 50 periods, because the RF model's charge nodes start far from steady state.
proc ::wurx::detector::nqs {header netlist sizes bias folder} {
    variable carrier
    variable points
    set gate [dict get [cell_bias $header $netlist $sizes $bias $folder/bias] vgate]
    lassign [cell_search $header $netlist $bias [list $gate] $carrier $points $folder/qs 50 10] qs qs_current
    lassign [cell_search $header [rf_model $netlist] $bias [list $gate] $carrier $points $folder/rf 50 10] rf rf_current
    if {abs($rf_current / $qs_current - 1) > 1e-3} {
        error "burlix: the RF model has not settled ($rf_current A against $qs_current A)"
    }
    return [dict create nqs_ratio [::burlix::measure::ratio nqs_ratio $rf $qs] \
        vgate_v $gate default_na [expr {1e9 * $qs}] rf_na [expr {1e9 * $rf}]]
}

# Measure the cell's output noise
#
# Feed the replica and the load's input from ideal sources, so that the
# figure is the cell's own, and couple rf to ground through the smallest
# coupling capacitor that the datasheet allows, because the feed and the
# replica reach the gate below the pole that it makes with the feed. Write
# the density from 1 Hz to 1 MHz for the chain budget.
proc ::wurx::detector::cell_noise {header netlist sizes bias folder {band {10 20e3}} {coupling ""}} {
    if {$coupling eq ""} { set coupling $::wurx::detector::coupling }
    lassign $band low high
    foreach name {low high} {
        set $name [::burlix::measure::finite "the noise band's edge" [set $name]]
    }
    if {$low <= 0 || $high <= $low} {
        error "burlix: a noise band from $low to $high Hz is empty"
    }
    set load [dict get $bias load]
    set lines [list "vsupply vdd 0 {vdd}" "vreference vref 0 [dict get $sizes vref]" \
        "vsource source 0 0 ac 1" "ccouple source rf $coupling" \
        "ireplica 0 irep [dict get $bias replica]" "iload iload 0 $load" "iprobe 0 vd 0" \
        [instance x1 $netlist {vdd vdd vss 0 rf rf vref vref irep irep iload iload vd vd acq 0}] \
        ".options reltol=1e-6 abstol=1e-14 vntol=1e-9" .control op "echo vdrain = \$&v(vd)" \
        "tf v(vd) iprobe" "echo transresistance = \$&transfer_function" \
        "noise v(vd) vsource dec 50 $low $high 1" "echo noise_rms = \$&onoise_total" \
        "print all > contributions.txt" \
        "noise v(vd) vsource dec 20 1 1e6" "setplot noise3" "wrdata density.txt onoise_spectrum" .endc]
    set deck [::burlix::ngspice::deck "detector noise" $header [list $netlist [join $lines \n]]]
    set figures [::burlix::ngspice::run $folder $deck {vdrain transresistance noise_rms}]
    return [dict merge $figures [dict create \
        contributions [noise_contributions [file join $folder contributions.txt]] \
        density [::burlix::ngspice::read_wrdata [file join $folder density.txt] 2]]]
}

# Sum each device's noise sources
#
# ngspice prints a device's sources as its own name with a suffix, and also a
# line under the bare name that is not their root sum of squares, so the bare
# line is dropped and the suffixed ones are summed.
proc ::wurx::detector::noise_contributions {path} {
    set lines [split [::burlix::read_text $path " (the noise run wrote no contributions)"] \n]
    set sources {}
    foreach line $lines {
        if {![regexp {^onoise_total_(\S.*?)\s+=\s+(\S+)\s*$} $line -> name value]} continue
        if {![::burlix::ngspice::finite $value] || $value < 0} {
            error "burlix: $path holds '[string trim $line]', which is no noise figure"
        }
        if {![regexp {^[a-z]+\.(.+)\.([^.]+)$} $name -> device source]} {
            error "burlix: $path names a source '$name' of no device"
        }
        dict lappend sources $device [list $source $value]
    }
    if {[dict size $sources] == 0} {
        error "burlix: $path lists no noise sources"
    }
    set result {}
    dict for {device list} $sources {
        set bare [lindex [lsort -command {apply {{a b} {expr {[string length [lindex $a 0]] - [string length [lindex $b 0]]}}}} $list] 0 0]
        set sum 0.0
        foreach pair $list {
            lassign $pair source value
            if {$source ne $bare} { set sum [expr {$sum + $value ** 2}] }
        }
        dict set result $device [expr {sqrt($sum)}]
    }
    return $result
}

# Integrate a density over a band
#
# Interpolate log-log between the points, the way a density falls.
proc ::wurx::detector::band_noise {density low high} {
    set total 0.0
    set previous {}
    foreach point $density {
        lassign $point frequency value
        if {$previous ne ""} {
            lassign $previous f1 v1
            if {$frequency <= $f1} {
                error "burlix: the noise density does not rise in frequency at $frequency Hz"
            }
            set a [expr {max($f1, $low)}]
            set b [expr {min($frequency, $high)}]
            if {$b > $a && $v1 > 0 && $value > 0} {
                # Integrate v(f)^2 = v1^2 (f/f1)^slope in closed form
                set slope [expr {2 * log($value / $v1) / log($frequency / $f1)}]
                if {abs($slope + 1) < 1e-9} {
                    set total [expr {$total + $v1 ** 2 * $f1 * log($b / $a)}]
                } else {
                    set total [expr {$total + $v1 ** 2 / $f1 ** $slope / ($slope + 1)
                        * ($b ** ($slope + 1) - $a ** ($slope + 1))}]
                }
            }
        }
        set previous $point
    }
    if {$previous eq "" || [lindex $density 0 0] > $low || [lindex $density end 0] < $high} {
        error "burlix: the noise density does not cover $low to $high Hz"
    }
    return [expr {sqrt($total)}]
}

# Run the noise bench
#
# Take the step at vd as the rectified current at 1 GHz, with the drain
# held, times the cell's transresistance at vd.
proc ::wurx::detector::detnoise {header netlist sizes bias folder {coupling ""}} {
    variable carrier
    variable points
    set noise [cell_noise $header $netlist $sizes $bias $folder/noise {10 20e3} $coupling]
    set carried [cell_rectified $header $netlist $bias $carrier $points 3 10 $folder/step]
    set step [expr {[dict get $carried rectified] * [dict get $noise transresistance]}]
    set figures [dict create \
        noise_uv [expr {1e6 * [dict get $noise noise_rms]}] \
        step_mv [expr {1e3 * $step}] \
        step_over_noise [::burlix::measure::ratio "step over noise" $step [dict get $noise noise_rms]] \
        transresistance_mohm [expr {1e-6 * [dict get $noise transresistance]}] \
        vd_v [dict get $noise vdrain]]

    # List the schematic's devices by name
    #
    # An extracted netlist numbers its devices, so its shares are not listed.
    set names [lmap device [dict get [cell $sizes] devices] {string tolower [lindex $device 0]}]
    dict for {device value} [dict get $noise contributions] {
        if {[regexp {^x1\.x(.+)$} $device -> name] && $name in $names} {
            dict set figures noise_${name}_uv [expr {1e6 * $value}]
        }
    }
    return $figures
}

# Measure the load's imbalance
#
# Hold the drain at vref, so that the source carries the current that the
# load gives beyond the detector's, which RT would otherwise turn into an
# offset at vd.
proc ::wurx::detector::cell_imbalance {header netlist sizes bias folder} {
    set load [dict get $bias load]
    set lines [list "vsupply vdd 0 {vdd}" "vreference vref 0 [dict get $sizes vref]" \
        "vdrain vd 0 [dict get $sizes vref]" \
        "ireplica 0 irep [dict get $bias replica]" "iload iload 0 $load" \
        [instance x1 $netlist {vdd vdd vss 0 rf rf vref vref irep irep iload iload vd vd acq 0}] \
        ".options reltol=1e-7 abstol=1e-14 vntol=1e-9" .control op \
        "let imbalance = i(vdrain)" "echo imbalance = \$&imbalance" "echo vgate = \$&v(rf)" .endc]
    set deck [::burlix::ngspice::deck "detector imbalance" $header [list $netlist [join $lines \n]]]
    return [::burlix::ngspice::run $folder $deck {imbalance vgate}]
}

# Run the imbalance bench for one sample
proc ::wurx::detector::imbalance {header netlist sizes bias folder} {
    set figures [cell_imbalance $header $netlist $sizes $bias $folder]
    return [dict create imbalance_na [expr {1e9 * [dict get $figures imbalance]}] \
        vgate_v [dict get $figures vgate]]
}

# Gather the imbalance over seeds
#
# Return the mean, the standard deviation about it and the sample farthest
# from zero, because the canceller must trim the offset whatever its sign.
proc ::wurx::detector::imbalance_statistics {values} {
    if {[llength $values] < 2} {
        error "burlix: [llength $values] imbalance samples give no spread"
    }
    set sum 0.0
    set worst ""
    foreach value $values {
        set value [::burlix::measure::finite "an imbalance sample" $value]
        set sum [expr {$sum + $value}]
        if {$worst eq "" || abs($value) > abs($worst)} { set worst $value }
    }
    set mean [expr {$sum / [llength $values]}]
    set squares 0.0
    foreach value $values { set squares [expr {$squares + ($value - $mean) ** 2}] }
    return [dict create mean $mean sigma [expr {sqrt($squares / ([llength $values] - 1))}] \
        worst $worst samples [llength $values]]
}

# Handle the detector commands

proc ::wurx::detector::run_study {design options} {
    lassign [write_study $design build/study] rows choice sizes
    puts "burlix: chose [dict get $choice w]/[dict get $choice l] um, built as $sizes"
    puts "burlix: wrote build/study/detector_size.tcl, detector_study.tsv and detector_study_table.rst"
    puts "burlix: drew [plot_study build/study/detector_study.tsv build/study]"
}

proc ::wurx::detector::run_bias {design options} {
    variable bias_file
    puts "burlix: wrote [write_bias $design $bias_file]"
}

# Run detbias, carrier or nqs on the cell
proc ::wurx::detector::run_cell_bench {name design options} {
    variable sizes
    lassign [::burlix::command::cell_bench $design $options wurx_detector $name] corner header netlist folder
    ::wurx::announce wurx_detector $name $corner
    print [$name $header $netlist $sizes [bias $corner] $folder]
}

# Run the imbalance on the cell
#
# Under sign-off each sample is its own run. On the plain path, draw the
# fixed seeds in turn and print their statistics.
proc ::wurx::detector::run_imbalance {design options} {
    variable sizes
    variable seeds
    lassign [::burlix::command::cell_bench $design $options wurx_detector imbalance] corner header netlist folder
    set bias [bias $corner]
    ::wurx::announce wurx_detector imbalance $corner
    if {[info exists ::env(SIGNOFF_CORNER)]} {
        print [imbalance $header $netlist $sizes $bias $folder]
        return
    }
    set limits [::burlix::kit::corner [::burlix::kit::corners [dict get $design limits]] $corner]
    puts "burlix: seeds 1 to $seeds"
    set values {}
    for {set seed 1} {$seed <= $seeds} {incr seed} {
        set figures [imbalance [::burlix::kit::mismatch_header $limits $seed] $netlist $sizes $bias \
            $folder/seed-$seed]
        lappend values [dict get $figures imbalance_na]
    }
    set statistics [imbalance_statistics $values]
    ::burlix::write_text $folder/imbalance.txt "[join $values \n]\n"
    print [dict create imbalance_mean_na [dict get $statistics mean] \
        imbalance_sigma_na [dict get $statistics sigma] imbalance_worst_na [dict get $statistics worst] \
        samples [dict get $statistics samples]]
}

# Report the plain-path tables
proc ::wurx::detector::run_report {design options} {
    set folder [dict get $options folder]
    if {$folder eq ""} { set folder build/doc }
    set corners [lmap corner [::burlix::kit::corners [dict get $design limits]] {dict get $corner name}]

    # Tabulate the bias law
    set rows {}
    foreach corner $corners {
        set law [bias $corner]
        lappend rows [list $corner [format "%.3f V" [dict get $law peak_vgs]] \
            [format "%.3f uA" [expr {1e6 * [dict get $law detector]}]] \
            [format "%.3f uA" [expr {1e6 * [dict get $law replica]}]]]
    }
    set path [file join $folder detector_bias_law.rst]
    ::burlix::write_text $path [table "bin/burlix report, from the bias law that bin/burlix bias writes" \
        {Corner {Peak gate voltage} {Detector current} {Replica current}} $rows]
    puts "burlix: wrote $path"

    # Run the operating point
    set rows {}
    foreach corner $corners {
        set figures [::burlix::design::run_bench $design wurx_detector_op $corner]
        lappend rows [list $corner [format "%.3f uA" [dict get $figures idet_ua]] \
            [format "%.3f uA" [dict get $figures iload_ua]] [format "%.3f uA" [dict get $figures idd_ua]] \
            [format "%.3f V" [dict get $figures vgate_v]] [format "%.4f V" [dict get $figures vd_v]]]
    }
    set path [file join $folder wurx_detector_op.rst]
    ::burlix::write_text $path [table "bin/burlix report, from bin/burlix bench wurx_detector_op on the schematic" \
        {Corner {Detector current} {Load current} {Current from vdd} Gate Drain} $rows]
    puts "burlix: wrote $path"
}

# Report the sign-off benches
#
# Take the figures from the logs of the last sign-off run, and stamp the
# measured file with the digest that those runs printed.
proc ::wurx::detector::report_signoff {design runs folder} {
    variable seeds
    set corners [lmap corner [::burlix::kit::corners [dict get $design limits]] {dict get $corner name}]
    lassign [::wurx::signoff_logs $runs wurx_detector detbias $corners {steps_off step_na}] digest detbias
    lassign [::wurx::signoff_logs $runs wurx_detector carrier $corners {carrier_ratio ripple_mv}] - carrier
    lassign [::wurx::signoff_logs $runs wurx_detector detnoise $corners {noise_uv step_mv step_over_noise}] - noise
    set rows {}
    set measured {}
    foreach corner $corners {
        set step [dict get $detbias $corner]
        dict set measured $corner [dict create step_na [dict get $step step_na] steps_off [dict get $step steps_off]]
        set ratio [dict get $carrier $corner]
        set cell [dict get $noise $corner]
        lappend rows [list $corner [format %.2f [dict get $step steps_off]] \
            [format "%.2f nA" [dict get $step step_na]] [format %.3f [dict get $ratio carrier_ratio]] \
            [format "%.1f mV" [dict get $ratio ripple_mv]] [format "%.2f mV" [dict get $cell step_mv]] \
            [format "%.0f uV rms" [dict get $cell noise_uv]] [format %.1f [dict get $cell step_over_noise]]]
    }
    set path [file join $folder detector_signoff.rst]
    ::burlix::write_text $path [table "bin/burlix report-signoff, from the detbias, carrier and detnoise logs of signoff run signoff/wurx.toml on the extracted cell" \
        {Corner steps_off {Step at the top} carrier_ratio {Ripple at vd} {Step at vd} {Noise at vd} {Step over noise}} $rows]
    puts "burlix: wrote $path"

    # Gather the imbalance samples
    set samples {}
    for {set seed 1} {$seed <= $seeds} {incr seed} { lappend samples tt_sample_$seed }
    lassign [::wurx::signoff_logs $runs wurx_detector imbalance $samples {imbalance_na}] - imbalance
    set statistics [imbalance_statistics [lmap sample $samples {dict get $imbalance $sample imbalance_na}]]
    set path [file join $folder detector_imbalance.rst]
    ::burlix::write_text $path [table "bin/burlix report-signoff, from the imbalance logs of signoff run signoff/wurx.toml on the extracted cell at tt" \
        {Samples Mean Sigma {Farthest from zero}} [list [list [dict get $statistics samples] \
        [format "%.2f nA" [dict get $statistics mean]] [format "%.2f nA" [dict get $statistics sigma]] \
        [format "%.2f nA" [dict get $statistics worst]]]]]
    puts "burlix: wrote $path"

    # Write the figures that bin/burlix size reads
    set lines [list "# wurx_detector figures on the extracted cell" "#" \
        "# Generated by bin/burlix report-signoff from the detbias logs of a sign-off" \
        "# run. Run signoff and make save-docs to renew it, rather than editing it." "" \
        "set cell_digest $digest" "set detector_measured \{"]
    dict for {corner values} $measured {
        lappend lines "    [list $corner $values]"
    }
    lappend lines "\}"
    set path [file join $folder detector_measured.tcl]
    ::burlix::write_text $path "[join $lines \n]\n"
    puts "burlix: wrote $path"
}

# Format an RST list table
proc ::wurx::detector::table {source headings rows} {
    set lines [list ".. Generated by $source." "" ".. list-table::" "   :header-rows: 1" ""]
    foreach row [linsert $rows 0 $headings] {
        set first 1
        foreach cell $row {
            lappend lines [expr {$first ? "   * - $cell" : "     - $cell"}]
            set first 0
        }
    }
    return "[join $lines \n]\n"
}

proc ::wurx::detector::print {figures} {
    dict for {figure value} $figures {
        if {[llength $value] == 1} { puts [format "%s = %.6g" $figure $value] }
    }
}
