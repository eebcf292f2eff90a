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
}

# Read the chosen finger
source [file join [file dirname [info script]] detector_size.tcl]

# Size the rest of the cell
#
# Build both resistors from rppd segments of one length, so that they share
# one array in the layout.
namespace eval ::wurx::detector {
    variable sizes [dict merge $choice [dict create \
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

    variable kinds {
        finger_w length l length fingers count replica_fingers count
        load_finger_w length load_l length load_ratio count
        resistor_w length segment_l length rt_segments count feed_segments count
        cap_w length cap_l length caps count replica_caps count vref volts
    }

    # Give the detector 1.2 / 1.625 uA, because the cell's 1.2 uA budget also
    # feeds its half-size replica and the load's diode input.
    variable study [dict create \
        corner tt \
        budget_ua [expr {1.2 / (1 + 1 / 2.0 + 1 / 8.0)}] \
        fixed {{0.15 0.5} {0.15 1} {0.15 2} {0.15 5} {0.3 4} {0.6 8}} \
        lengths {2 4 6 8 10}]
}

# Build the cell
#
# Add CREP to hold the replica's node still against the carrier that comes
# back through the feed, because the replica's own rectification otherwise
# lowered the gate's bias at 2 MHz.
proc ::wurx::detector::cell {sizes} {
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
    set pins {vdd vdd vss 0 rf rf vref vref irep irep iload iload vd vd}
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
        iload [expr {[dict get $law detector] / [dict get $sizes load_ratio]}]]
}

# Express CACE results in SI
proc ::wurx::detector::op_results {sizes} {
    set finger_ratio [expr {double([dict get $sizes fingers]) / [dict get $sizes replica_fingers]}]
    set load_ratio [dict get $sizes load_ratio]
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
        set diode [::burlix::peak::diode_current sg13_lv_nmos $finger_w $l $vgs $corner $folder/diode-$name]
        dict set law $name [dict create peak_vgs [dict get $found vgs] vgs $vgs \
            detector $current replica [expr {$diode * $replica_fingers}]]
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
        "# Each corner gives the peak and bias gate voltages in V and the detector's" \
        "# and the replica's currents in A." "" "set detector_bias \{"]
    dict for {corner values} $law {
        set row {}
        foreach key {peak_vgs vgs detector replica} {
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
proc ::wurx::detector::choose {rows} {
    set best ""
    foreach row $rows {
        if {![dict get $row fits]} continue
        if {$best eq "" || [dict get $row ratio] > [dict get $best ratio]} {
            set best $row
        }
    }
    if {$best eq ""} {
        error "burlix: no candidate fits the detector's budget with nqs_ratio of 0.9 or more"
    }
    return $best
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

    # Write the choice
    set lines [list "# Detector finger size" "#" \
        "# Generated by bin/burlix study from the detector study. Run make study and" \
        "# make save-study to renew it, rather than editing it." "" \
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

# Read a cell's subckt ports
proc ::wurx::detector::ports {netlist cell} {
    if {![regexp -line -nocase "^\\.subckt\\s+$cell\\s+(.*)$" $netlist -> ports]} {
        error "burlix: the netlist has no subcircuit $cell"
    }
    return [regexp -inline -all {\S+} [regsub -all {\s+\S+=\S+} $ports {}]]
}

# Instantiate the cell
proc ::wurx::detector::instance {name netlist nets} {
    set pins {}
    foreach port [ports $netlist wurx_detector] {
        if {![dict exists $nets $port]} {
            error "burlix: no net given for port $port of wurx_detector"
        }
        lappend pins [dict get $nets $port]
    }
    return "$name [join $pins] wurx_detector"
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

# Sweep the gate with the drain held
#
# Turn the load off by tying its input to vdd, because an open load input
# stalled the sweep's convergence. vref sits at the drain voltage, so the
# drain source carries the detector's current alone.
proc ::wurx::detector::cell_sweep {header netlist bias folder} {
    variable drain
    variable step
    set nets {vdd vdd vss 0 rf rf vref vd irep irep iload iload vd vd}
    set replica [dict get $bias replica]
    set lines [list "vsupply vdd 0 {vdd}" "vdrain vd 0 $drain" "vgate rf 0 dc 0.45" \
        "ireplica 0 irep $replica" "vload iload 0 {vdd}" [instance x1 $netlist $nets] \
        ".options reltol=1e-7 abstol=1e-13 vntol=1e-9" .control \
        "dc vgate 0.2 0.8 $step" "let idet = -i(vdrain)" "wrdata sweep.txt idet" "echo swept = 1" .endc]
    set deck [::burlix::ngspice::deck "detector sweep" $header [list $netlist [join $lines \n]]]
    ::burlix::ngspice::run $folder $deck {swept}
    lassign [::burlix::peak::read_pairs [file join $folder sweep.txt]] xs ids
    return [::burlix::peak::curve_peak $xs $ids]
}

# Find the replica's gate voltage
proc ::wurx::detector::cell_bias {header netlist sizes bias folder} {
    variable drain
    set replica [dict get $bias replica]
    set load [expr {[dict get $bias detector] / [dict get $sizes load_ratio]}]
    set nets {vdd vdd vss 0 rf rf vref vref irep irep iload iload vd vd}
    set lines [list "vsupply vdd 0 {vdd}" "vreference vref 0 $drain" "vsource source 0 0" \
        "ccouple source rf 10p" "ireplica 0 irep $replica" "iload iload 0 $load" \
        [instance x1 $netlist $nets] ".options reltol=1e-7 abstol=1e-13 vntol=1e-9" .control op \
        "let vgate = v(rf)" "let vdrain = v(vd)" "echo vgate = \$&vgate" "echo vdrain = \$&vdrain" .endc]
    set deck [::burlix::ngspice::deck "detector bias" $header [list $netlist [join $lines \n]]]
    return [::burlix::ngspice::run $folder $deck {vgate vdrain}]
}

# Search a staircase of gate biases
#
# Subtract a third copy without carrier rather than the DC sweep, because
# each bias step drives the slow nodes of the extracted resistors, whose
# coupling to the drain carried up to 0.8 nA. Average each bias over ten
# periods, because five left the curve ragged by 2 pA near a top that
# changes by about 10 pA.
proc ::wurx::detector::cell_search {header netlist bias biases frequency points folder {settle 2} {average 10}} {
    variable drain
    variable amplitude
    set period [expr {1.0 / $frequency}]
    set tstep [expr {$period / $points}]
    set window [expr {($settle + $average) * $period}]
    set edge [expr {min(100e-12, 0.1 * $period)}]
    set replica [dict get $bias replica]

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
    set lines [list "vsupply vdd 0 {vdd}" "vbias bias 0 pwl([join $pwl])" \
        "vplus rfp bias sin(0 $amplitude $frequency)" "vminus rfn bias sin(0 -$amplitude $frequency)" \
        "vzero rfz bias 0"]
    foreach side {p n z} {
        lappend lines "vdrain$side vd$side 0 $drain" "ireplica$side 0 irep$side $replica" \
            "vload$side iload$side 0 {vdd}" \
            [instance x$side $netlist [list vdd vdd vss 0 rf rf$side vref vd$side irep irep$side \
                iload iload$side vd vd$side]]
    }
    lappend lines ".options reltol=1e-5 abstol=1e-12 vntol=1e-9 klu" .control \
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
    }
    lappend lines .endc
    set deck [::burlix::ngspice::deck "detector search" $header [list $netlist [join $lines \n]]]
    set figures [::burlix::ngspice::run $folder $deck $names]
    set steps {}
    set currents {}
    for {set k 0} {$k < [llength $biases]} {incr k} {
        lappend steps [::burlix::measure::rectified [dict get $figures plus$k] \
            [dict get $figures minus$k] [dict get $figures still$k]]
        lappend currents [expr {-[dict get $figures still$k]}]
    }
    return [list $steps $currents]
}

# Check the bias by search
proc ::wurx::detector::detbias {header netlist sizes law folder {reach 4}} {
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
    set lines [list "vsupply vdd 0 {vdd}" "vplus sp 0 sin(0 $amplitude $frequency)" \
        "vminus sn 0 sin(0 -$amplitude $frequency)" "vzero sz 0 0"]
    foreach side {p n z} {
        lappend lines "ccouple$side s$side rf$side 10p" "vdrain$side vd$side 0 $drain" \
            "ireplica$side 0 irep$side [dict get $bias replica]" "vload$side iload$side 0 {vdd}" \
            [instance x$side $netlist [list vdd vdd vss 0 rf rf$side vref vd$side irep irep$side \
                iload iload$side vd vd$side]]
    }
    lappend lines ".options reltol=1e-5 abstol=1e-12 vntol=1e-9 klu" .control \
        "tran $tstep $finish 0 $tstep" \
        "meas tran plus avg i(vdrainp) from=$from to=$finish" \
        "meas tran minus avg i(vdrainn) from=$from to=$finish" \
        "meas tran still avg i(vdrainz) from=$from to=$finish" .endc
    set deck [::burlix::ngspice::deck "detector carrier" $header [list $netlist [join $lines \n]]]
    set figures [::burlix::ngspice::run $folder $deck {plus minus still}]
    return [dict create \
        rectified [::burlix::measure::rectified [dict get $figures plus] [dict get $figures minus] \
            [dict get $figures still]] \
        idet [expr {-[dict get $figures still]}]]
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
    set load [expr {[dict get $bias detector] / [dict get $sizes load_ratio]}]
    set lines [list "vsupply vdd 0 {vdd}" "vcarrier source 0 sin(0 $amplitude $frequency)" \
        "ccouple source rf 10p" "vreference vref 0 [dict get $sizes vref]" \
        "ireplica 0 irep [dict get $bias replica]" "iload iload 0 $load" \
        [instance x1 $netlist {vdd vdd vss 0 rf rf vref vref irep irep iload iload vd vd}] \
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
    puts "burlix: $name bench of wurx_detector at $corner"
    print [$name $header $netlist $sizes [bias $corner] $folder]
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
proc ::wurx::detector::run_report_signoff {design options} {
    set folder [dict get $options folder]
    if {$folder eq ""} { set folder build/doc }
    set runs [dict get $options signoff]
    if {$runs eq ""} { set runs build/signoff/wurx }
    set rows {}
    foreach corner [lmap corner [::burlix::kit::corners [dict get $design limits]] {dict get $corner name}] {
        set detbias [::burlix::ngspice::figures [::burlix::read_text $runs/spec/detbias/$corner/command.log] \
            {steps_off step_na}]
        set carrier [::burlix::ngspice::figures [::burlix::read_text $runs/spec/carrier/$corner/command.log] \
            {carrier_ratio ripple_mv}]
        lappend rows [list $corner [format %.2f [dict get $detbias steps_off]] \
            [format "%.2f nA" [dict get $detbias step_na]] [format %.3f [dict get $carrier carrier_ratio]] \
            [format "%.1f mV" [dict get $carrier ripple_mv]]]
    }
    set path [file join $folder detector_signoff.rst]
    ::burlix::write_text $path [table "bin/burlix report-signoff, from the detbias and carrier logs of signoff run signoff/wurx.toml on the extracted cell" \
        {Corner steps_off {Step at the top} carrier_ratio {Ripple at vd}} $rows]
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
