# wurx_detector study

# Set the device study
namespace eval ::wurx::detector {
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

    # Measure candidates at their peaks, one process per core
    set calls {}
    foreach candidate $candidates {
        lassign $candidate w l
        if {$l > 10} {
            error "burlix: $w/$l um lies beyond the model's valid length of 10 um"
        }
        lappend calls [list ::wurx::detector::study_candidate $corner $w $l $budget $folder]
    }
    puts "burlix: study of [llength $calls] candidates"
    set rows [::burlix::parallel::map $calls $folder/calls]
    return [list $rows [choose $rows]]
}

# Measure one candidate at its peak
proc ::wurx::detector::study_candidate {corner w l budget folder} {
    set name [string map {. p} ${w}_$l]
    set found [::burlix::peak::sweep_peak sg13_lv_nmos $w $l 1 $corner $folder/peak-$name]
    set measured [::burlix::peak::device_step sg13_lv_nmos $w $l 1 [dict get $found vgs] $corner $folder/step-$name]
    return [dict create w $w l $l vgs [dict get $found vgs] current [dict get $found current] \
        d2 [dict get $found d2] step [dict get $measured step] nqs_ratio [dict get $measured nqs_ratio] \
        noise [dict get $measured noise] \
        ratio [::burlix::measure::ratio "step over noise" [dict get $measured step] [dict get $measured noise]] \
        fits [expr {[dict get $found current] <= $budget && [dict get $measured nqs_ratio] >= 0.9}]]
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
    set calls {}
    set trials {}
    foreach variant [dict get $settings variants] {
        lassign $variant name changes
        set trial [dict merge $sizes [dict get $settings base] $changes]
        lappend calls [list ::wurx::detector::study_variant $corner $trial $folder/$name]
        lappend trials $name $trial
    }
    puts "burlix: cell study of [llength $calls] variants"
    set rows {}
    foreach {name trial} $trials figures [::burlix::parallel::map $calls $folder/calls] {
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
    set calls {}
    set pairs {}
    foreach segments [dict get $settings feeds] {
        foreach coupling [dict get $settings couplings] {
            set trial [dict merge $sizes [dict create feed_segments $segments]]
            lappend calls [list ::wurx::detector::study_variant $corner $trial $folder/feed-$segments-$coupling $coupling]
            lappend pairs $segments $coupling
        }
    }
    puts "burlix: cell study of [llength $calls] feeds and coupling capacitors"
    set rows {}
    foreach {segments coupling} $pairs figures [::burlix::parallel::map $calls $folder/calls] {
        lappend rows [dict create feed_segments $segments coupling $coupling \
            feed_ohm [expr {$segments * [dict get $sizes segment_l] / [dict get $sizes resistor_w] * 260}] \
            noise_uv [dict get $figures noise_uv] step_over_noise [dict get $figures step_over_noise]]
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
    ::burlix::write_text [file join $folder detector_choice.tcl] "[join $lines \n]\n"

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

proc ::wurx::detector::run_study {design options} {
    lassign [write_study $design build/study] rows choice sizes
    puts "burlix: chose [dict get $choice w]/[dict get $choice l] um, built as $sizes"
    puts "burlix: wrote build/study/detector_choice.tcl, detector_study.tsv and detector_study_table.rst"
    puts "burlix: drew [plot_study build/study/detector_study.tsv build/study]"
}
