# Detector bias and study

namespace eval ::burlix::detector {
    # Drain voltage of the detector at its operating point
    variable drain 0.6

    # Gate step of every d2Id/dVg2 sweep and bias search, in V
    variable step 0.005

    # Carrier of the sensitivity row, peak, in V
    variable amplitude 0.02

    # Carrier of the 1 GHz comparisons, with 100 points a period
    variable carrier 1e9
    variable points 100

    # Short-form carrier of the chain's benches, with 20 points a period
    variable short_form 2e6
    variable short_points 20
}

# Find the greatest sample of a curve and refine it with a parabola
#
# The samples must be evenly spaced. A greatest sample at either end means
# the curve has no peak inside the sweep, which is an error.
proc ::burlix::detector::peak {xs ys} {
    set count [llength $xs]
    if {$count != [llength $ys]} {
        error "burlix: a curve has [llength $xs] x values and [llength $ys] y values"
    }
    if {$count < 5} {
        error "burlix: a curve of $count points is too short to hold a peak"
    }
    foreach value [concat $xs $ys] {
        if {![::burlix::ngspice::finite $value]} {
            error "burlix: '$value' in a curve is not a number"
        }
    }
    set spacing [expr {[lindex $xs 1] - [lindex $xs 0]}]
    if {$spacing <= 0} {
        error "burlix: a curve's x values must rise"
    }
    for {set k 1} {$k < $count} {incr k} {
        set gap [expr {[lindex $xs $k] - [lindex $xs [expr {$k - 1}]]}]
        if {abs($gap - $spacing) > 1e-6 * abs($spacing)} {
            error "burlix: a curve's x values are not evenly spaced"
        }
    }

    set best 0
    for {set k 1} {$k < $count} {incr k} {
        if {[lindex $ys $k] > [lindex $ys $best]} { set best $k }
    }
    if {$best == 0 || $best == $count - 1} {
        set side [expr {$best == 0 ? "first" : "last"}]
        error "burlix: the curve is greatest at its $side point, so it has no peak inside the sweep"
    }

    set below [lindex $ys [expr {$best - 1}]]
    set middle [lindex $ys $best]
    set above [lindex $ys [expr {$best + 1}]]
    set curvature [expr {$below - 2 * $middle + $above}]
    set x [lindex $xs $best]
    set y $middle
    if {$curvature < 0} {
        set x [expr {$x + 0.5 * ($below - $above) / $curvature * $spacing}]
        set y [expr {$middle - 0.125 * ($below - $above) ** 2 / $curvature}]
    }
    return [dict create x $x y $y index $best]
}

# Fit a parabola to the points around the greatest sample
#
# A least-squares fit over several points finds the top of a broad, slightly
# noisy curve far more steadily than the three points nearest its greatest
# sample.
proc ::burlix::detector::fit_peak {xs ys half} {
    set found [peak $xs $ys]
    set best [dict get $found index]
    set first [expr {max(0, $best - $half)}]
    set last [expr {min([llength $xs] - 1, $best + $half)}]
    set origin [lindex $xs $best]
    lassign {0 0 0 0 0 0 0 0} n s1 s2 s3 s4 t0 t1 t2
    for {set k $first} {$k <= $last} {incr k} {
        set u [expr {[lindex $xs $k] - $origin}]
        set y [lindex $ys $k]
        set n [expr {$n + 1}]
        set s1 [expr {$s1 + $u}]
        set s2 [expr {$s2 + $u ** 2}]
        set s3 [expr {$s3 + $u ** 3}]
        set s4 [expr {$s4 + $u ** 4}]
        set t0 [expr {$t0 + $y}]
        set t1 [expr {$t1 + $u * $y}]
        set t2 [expr {$t2 + $u * $u * $y}]
    }

    # Solve the normal equations for y = a + b u + c u^2
    set det [expr {$n * ($s2 * $s4 - $s3 * $s3) - $s1 * ($s1 * $s4 - $s3 * $s2) + $s2 * ($s1 * $s3 - $s2 * $s2)}]
    if {$det == 0} {
        error "burlix: the points around the peak do not fix a parabola"
    }
    set a [expr {($t0 * ($s2 * $s4 - $s3 * $s3) - $s1 * ($t1 * $s4 - $s3 * $t2) + $s2 * ($t1 * $s3 - $s2 * $t2)) / $det}]
    set b [expr {($n * ($t1 * $s4 - $t2 * $s3) - $t0 * ($s1 * $s4 - $s3 * $s2) + $s2 * ($s1 * $t2 - $t1 * $s2)) / $det}]
    set c [expr {($n * ($s2 * $t2 - $s3 * $t1) - $s1 * ($s1 * $t2 - $s3 * $t0) + $t0 * ($s1 * $s3 - $s2 * $s2)) / $det}]
    if {$c >= 0} {
        error "burlix: the points around the peak bend upwards, so they hold no top"
    }
    set u [expr {-$b / (2 * $c)}]
    if {$u < [lindex $xs $first] - $origin || $u > [lindex $xs $last] - $origin} {
        error "burlix: the fitted top lies outside the points it was fitted to"
    }
    return [dict create x [expr {$origin + $u}] y [expr {$a + $b * $u + $c * $u * $u}] index $best]
}

# Second derivative of sampled currents, on the inner points
proc ::burlix::detector::second_derivative {xs ys} {
    set spacing [expr {[lindex $xs 1] - [lindex $xs 0]}]
    set inner {}
    set values {}
    for {set k 1} {$k < [llength $xs] - 1} {incr k} {
        lappend inner [lindex $xs $k]
        lappend values [expr {([lindex $ys [expr {$k - 1}]] - 2 * [lindex $ys $k]
            + [lindex $ys [expr {$k + 1}]]) / ($spacing * $spacing)}]
    }
    return [list $inner $values]
}

# Peak of d2Id/dVg2 from a table, for a device of width w and length l
proc ::burlix::detector::table_peak {table w l {vds ""}} {
    variable drain
    if {$vds eq ""} { set vds $drain }
    set step [dict get $table vgs_step]
    set xs {}
    set ys {}
    for {set k 1} {$k < [dict get $table count] - 1} {incr k} {
        set vgs [expr {$k * $step}]
        lappend xs $vgs
        lappend ys [::burlix::table::lookup $table d2id $l $vds $vgs]
    }
    set found [peak $xs $ys]
    set vgs [dict get $found x]
    set current [expr {$w * [::burlix::table::lookup $table id_w $l $vds $vgs]}]
    return [dict create vgs $vgs current $current d2 [expr {$w * [dict get $found y]}]]
}

# Width that puts a current on the peak at length l
proc ::burlix::detector::table_width {table l current {vds ""}} {
    set unit [table_peak $table 1.0 $l $vds]
    return [expr {$current / [dict get $unit current]}]
}

# Sweep the gate of one device and find its peak
#
# This refines a table's peak on the device itself, for fingers narrower or
# wider than the table's.
proc ::burlix::detector::sweep_peak {device w l ng corner folder {vds ""}} {
    variable drain
    variable step
    if {$vds eq ""} { set vds $drain }
    set lines [list "vd d 0 $vds" "vg g 0 0" "XM1 d g 0 0 $device w=${w}u l=${l}u ng=$ng m=1" \
        ".options reltol=1e-7 abstol=1e-14 vntol=1e-9" .control \
        "dc vg 0 0.9 $step" "let id = -i(vd)" "wrdata sweep.txt id" "echo swept = 1" .endc]
    set deck [::burlix::ngspice::deck "peak $device $w/$l" [::burlix::kit::header $corner] [list [join $lines \n]]]
    ::burlix::ngspice::run $folder $deck {swept}
    lassign [read_pairs [file join $folder sweep.txt]] xs ids
    return [curve_peak $xs $ids]
}

# Peak of a swept current, with the current at the peak
proc ::burlix::detector::curve_peak {xs ids} {
    lassign [second_derivative $xs $ids] inner d2
    set found [peak $inner $d2]
    set vgs [dict get $found x]
    return [dict create vgs $vgs d2 [dict get $found y] current [interpolate $xs $ids $vgs] \
        xs $xs ids $ids inner $inner d2s $d2]
}

proc ::burlix::detector::interpolate {xs ys x} {
    for {set k 0} {$k < [llength $xs] - 1} {incr k} {
        set a [lindex $xs $k]
        set b [lindex $xs [expr {$k + 1}]]
        if {$x >= $a && $x <= $b} {
            set ya [lindex $ys $k]
            set yb [lindex $ys [expr {$k + 1}]]
            if {$ya > 0 && $yb > 0} {
                return [expr {exp(log($ya) + ($x - $a) / ($b - $a) * (log($yb) - log($ya)))}]
            }
            return [expr {$ya + ($x - $a) / ($b - $a) * ($yb - $ya)}]
        }
    }
    error "burlix: $x lies outside the swept range"
}

# Read the x and y columns that wrdata wrote
proc ::burlix::detector::read_pairs {path} {
    set rows [::burlix::ngspice::read_wrdata $path 2]
    return [list [lmap row $rows {lindex $row 0}] [lmap row $rows {lindex $row 1}]]
}

# Rectified current, nqs_ratio and noise of one device at its peak
#
# The carrier drives one copy of the device at +A and another at -A, and a
# third sees the bias alone. Half the sum of the first two holds the even
# orders only, so the capacitive drain current, a thousand times the
# rectified current at 1 GHz, cancels sample by sample before it is
# averaged over whole periods. A single copy gave 3.1 nA against 2.63 nA
# for a 0.6/8 um device at 100 points a period, and the pair 2.63 nA from
# 20 points a period up.
proc ::burlix::detector::device_step {device w l ng vgs corner folder {band {10 20e3}}} {
    variable drain
    variable amplitude
    variable carrier
    variable points
    # Let the RF model settle for 50 periods
    # Its internal charge nodes start far from their steady state, and a
    # 0.6/8 um device needed about 20 ns to reach it.
    set period [expr {1.0 / $carrier}]
    set tstep [expr {$period / $points}]
    set settle [expr {50 * $period}]
    set finish [expr {60 * $period}]
    set lines [list "vgp gp 0 dc $vgs sin($vgs $amplitude $carrier)" \
        "vgn gn 0 dc $vgs sin($vgs -$amplitude $carrier)" "vg0 g0 0 dc $vgs"]
    set measures {}
    foreach mode {0 1} {
        foreach side {p n 0} {
            set name d$side$mode
            lappend lines "v$name $name 0 $drain" \
                "XM$name $name g$side 0 0 $device w=${w}u l=${l}u ng=$ng m=1 rfmode=$mode"
            lappend measures "meas tran avg_$name avg i(v$name) from=$settle to=$finish"
        }
        lappend measures "let step$mode = avg_d0$mode - (avg_dp$mode + avg_dn$mode) / 2" \
            "let dc$mode = -avg_d0$mode" "echo step$mode = \$&step$mode" "echo dc$mode = \$&dc$mode"
    }
    lappend lines ".options reltol=1e-5 abstol=1e-12 vntol=1e-9" .control "option numdgt=12" \
        "tran $tstep $finish 0 $tstep" {*}$measures .endc
    set header [::burlix::kit::header $corner]
    set deck [::burlix::ngspice::deck "step $device $w/$l" $header [list [join $lines \n]]]
    set figures [::burlix::ngspice::run $folder $deck {step0 step1 dc0 dc1}]
    set step_qs [dict get $figures step0]
    set step_rf [dict get $figures step1]
    if {$step_qs <= 0} {
        error "burlix: $device $w/$l rectifies no current at $vgs V ($step_qs A)"
    }
    if {abs([dict get $figures dc1] / [dict get $figures dc0] - 1) > 1e-3} {
        error "burlix: the RF model of $device $w/$l has not settled ([dict get $figures dc1] A against [dict get $figures dc0] A)"
    }

    # Integrate the drain noise over the baseband
    # The drain current is read through a noiseless CCVS, because ngspice
    # takes only a voltage as the output of a noise analysis.
    lassign $band low high
    set lines [list "vg g 0 dc $vgs ac 1" "vd d 0 $drain" "XM1 d g 0 0 $device w=${w}u l=${l}u ng=$ng m=1" \
        "hsense sense 0 vd 1" "rsense sense 0 1meg" .control \
        "noise v(sense) vg dec 50 $low $high" \
        "setplot noise2" "let noise_rms = onoise_total" "echo noise_rms = \$&noise_rms" .endc]
    set deck [::burlix::ngspice::deck "noise $device $w/$l" $header [list [join $lines \n]]]
    set noise [::burlix::ngspice::run $folder-noise $deck {noise_rms}]
    return [dict create step $step_qs step_rf $step_rf nqs_ratio [expr {$step_rf / $step_qs}] \
        current [dict get $figures dc0] current_rf [dict get $figures dc1] noise [dict get $noise noise_rms]]
}


# Ports of a cell, in the order of its .subckt line
proc ::burlix::detector::ports {netlist cell} {
    if {![regexp -line -nocase "^\\.subckt\\s+$cell\\s+(.*)$" $netlist -> ports]} {
        error "burlix: the netlist has no subcircuit $cell"
    }
    return [regexp -inline -all {\S+} [regsub -all {\s+\S+=\S+} $ports {}]]
}

# Instance of the detector cell with its ports on the given nets
proc ::burlix::detector::instance {name netlist nets} {
    set pins {}
    foreach port [ports $netlist wurx_detector] {
        if {![dict exists $nets $port]} {
            error "burlix: no net given for port $port of wurx_detector"
        }
        lappend pins [dict get $nets $port]
    }
    return "$name [join $pins] wurx_detector"
}

# Turn the detector's NMOS devices to the kit's RF model
#
# Only the devices whose gate is rf change. The replica keeps the default
# model, because the RF model's DC current differs from the default's at
# the replica's low drain voltage, which moved the bias by 25 % of current.
proc ::burlix::detector::rf_model {netlist} {
    set lines {}
    set changed 0
    foreach line [split $netlist \n] {
        set words [regexp -inline -all {\S+} $line]
        if {[string match -nocase x* [lindex $words 0]] && [lindex $words 5] eq "sg13_lv_nmos"
            && [lindex $words 2] eq "rf"} {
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

# Sweep the detector cell's gate with its drain held
#
# The load's gate is tied to vdd, which turns it off, and vref sits at the
# drain voltage, so the drain source carries the detector's current alone.
# A load input left open instead stalled the sweep's convergence.
proc ::burlix::detector::cell_sweep {header netlist bias folder} {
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
    lassign [read_pairs [file join $folder sweep.txt]] xs ids
    set found [curve_peak $xs $ids]
    dict set found xs $xs
    dict set found ids $ids
    return $found
}

# Gate voltage that the cell's own replica makes
#
# The replica and the load input take the currents of the bias law, which
# is what the bias cell is to deliver at this corner.
proc ::burlix::detector::cell_bias {header netlist sizes bias folder} {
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

# Rectified current of the cell at a staircase of gate biases
#
# Two copies of the cell see the carrier at +A and -A on each bias, and a
# third the bias alone, all with their drains held. Half the sum of the first
# two average drain currents less the third's is the rectified current. The
# third copy cancels what every copy shares: each bias step drives the slow
# nodes of the extracted resistors, whose coupling capacitance to the drain
# carried up to 0.8 nA when the DC sweep served as the baseline. Each bias
# settles for two periods after a 100 ps edge and is averaged over ten,
# because five left the curve ragged by 2 pA against a rectified current
# that changes by about 10 pA near its top.
proc ::burlix::detector::cell_search {header netlist bias biases frequency points folder {settle 2} {average 10}} {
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

    set lines [list "vsupply vdd 0 {vdd}" "vbias bias 0 pwl([join $pwl])" \
        "vplus rfp bias sin(0 $amplitude $frequency)" "vminus rfn bias sin(0 -$amplitude $frequency)"]
    lappend lines "vzero rfz bias 0"
    foreach side {p n z} {
        lappend lines "vdrain$side vd$side 0 $drain" "ireplica$side 0 irep$side $replica" \
            "vload$side iload$side 0 {vdd}" \
            [instance x$side $netlist [list vdd vdd vss 0 rf rf$side vref vd$side irep irep$side \
                iload iload$side vd vd$side]]
    }
    lappend lines ".options reltol=1e-5 abstol=1e-12 vntol=1e-9 klu" .control \
        "tran $tstep $finish 0 $tstep"
    set names {}
    foreach bias $biases k [lsearch -all $biases *] {
        set from [expr {$k * $window + $settle * $period}]
        set to [expr {($k + 1) * $window}]
        lappend lines "meas tran plus$k avg i(vdrainp) from=$from to=$to" \
            "meas tran minus$k avg i(vdrainn) from=$from to=$to" \
            "meas tran still$k avg i(vdrainz) from=$from to=$to" \
            "let rectified$k = still$k - (plus$k + minus$k) / 2" "let idet$k = -still$k" \
            "echo rectified$k = \$&rectified$k" "echo idet$k = \$&idet$k"
        lappend names rectified$k idet$k
    }
    lappend lines .endc
    set deck [::burlix::ngspice::deck "detector search" $header [list $netlist [join $lines \n]]]
    set figures [::burlix::ngspice::run $folder $deck $names]
    set steps {}
    set currents {}
    foreach {name current} $names {
        lappend steps [dict get $figures $name]
        lappend currents [dict get $figures $current]
    }
    return [list $steps $currents]
}

# Prove the detector's bias against a transient search
#
# steps_off is the distance, in sweep steps, from the gate voltage that the
# cell's replica makes to the bias of the largest rectified current. The
# distance from the peak of the d2Id/dVg2 sweep is printed beside it.
proc ::burlix::detector::detbias {header netlist sizes law folder {reach 4}} {
    variable step
    variable carrier
    variable points
    set sweep [cell_sweep $header $netlist $law $folder/sweep]
    set bias [cell_bias $header $netlist $sizes $law $folder/bias]

    # Centre the search on the sweep's peak, on the sweep's own points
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
    set biases [lrange $xs $first $last]
    lassign [cell_search $header $netlist $law $biases $carrier $points $folder/search] rectified
    set best [fit_peak $biases $rectified 3]

    set search [dict get $best x]
    return [dict create \
        steps_off [expr {abs([dict get $bias vgate] - $search) / $step}] \
        sweep_steps_off [expr {abs([dict get $sweep vgs] - $search) / $step}] \
        vgate_v [dict get $bias vgate] \
        vpeak_sweep_v [dict get $sweep vgs] \
        vpeak_search_v $search \
        step_na [expr {1e9 * [dict get $best y]}] \
        idet_ua [expr {1e6 * [dict get $sweep current]}] \
        irep_ua [expr {1e6 * [dict get $law replica]}] \
        vd_v [dict get $bias vdrain] \
        biases $biases rectified $rectified]
}

# Study the detector's size
#
# Every candidate is swept on its own to find its peak, because the tables
# hold fingers of 1 um and narrow fingers carry a different current per um.
# The candidates of the budget current come from the tables at each length,
# refined once on the device. Lengths stop at the model's valid 10 um.
proc ::burlix::detector::study {corner tables budget fixed lengths folder} {
    set table [::burlix::table::load [::burlix::table::file_name $tables sg13_lv_nmos [dict get $corner name]]]
    # Size the budget candidates, stepping down by 10 nm until they fit
    set candidates $fixed
    foreach l $lengths {
        set w [table_width $table $l $budget]
        set found [sweep_peak sg13_lv_nmos [format %.2f $w] $l 1 $corner $folder/size-$l]
        set w [expr {max(0.15, floor(100 * $w * $budget / [dict get $found current]) / 100.0)}]
        while {$w > 0.15} {
            set found [sweep_peak sg13_lv_nmos $w $l 1 $corner $folder/size-$l]
            if {[dict get $found current] <= $budget} break
            set w [expr {round(100 * $w - 1) / 100.0}]
        }
        if {[list $w $l] ni $candidates} {
            lappend candidates [list $w $l]
        }
    }

    set rows {}
    foreach candidate $candidates {
        lassign $candidate w l
        if {$l > 10} {
            error "burlix: $w/$l um lies beyond the model's valid length of 10 um"
        }
        set name [string map {. p} ${w}_$l]
        puts "burlix: study of $w/$l um"
        set found [sweep_peak sg13_lv_nmos $w $l 1 $corner $folder/peak-$name]
        set measured [device_step sg13_lv_nmos $w $l 1 [dict get $found vgs] $corner $folder/step-$name]
        lappend rows [dict create w $w l $l vgs [dict get $found vgs] current [dict get $found current] \
            d2 [dict get $found d2] step [dict get $measured step] nqs_ratio [dict get $measured nqs_ratio] \
            noise [dict get $measured noise] ratio [expr {[dict get $measured step] / [dict get $measured noise]}] \
            fits [expr {[dict get $found current] <= $budget && [dict get $measured nqs_ratio] >= 0.9}]]
    }
    return [list $rows [choose $rows]]
}

# Choose the row of best step to noise among those that fit
proc ::burlix::detector::choose {rows} {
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

# Size the cell's fingers from the study's choice
#
# The detector is two fingers and the replica one finger of the same size.
proc ::burlix::detector::size_cell {choice} {
    set fingers 2
    return [dict create finger_w [expr {round(100.0 * [dict get $choice w] / $fingers) / 100.0}] \
        l [dict get $choice l] fingers $fingers replica_fingers 1]
}

# Bias of the cell at each corner
#
# The bias sits where d2Id/dVg2 of the cell's detector is bias_point times
# its peak, on the low-current side, so a bias_point of 1 is the peak. The
# replica's current is that of its diode at the detector's gate voltage,
# which is what the bias cell must deliver there.
proc ::burlix::detector::bias_law {sizes corners folder} {
    dict with sizes {}
    set law {}
    foreach corner $corners {
        set name [dict get $corner name]
        set w [expr {$finger_w * $fingers}]
        set found [sweep_peak sg13_lv_nmos $w $l $fingers $corner $folder/cell-$name]
        set vgs [dict get $found vgs]
        set current [dict get $found current]
        if {$bias_point != 1} {
            set vgs [below_peak [dict get $found inner] [dict get $found d2s] $vgs $bias_point]
            set current [interpolate [dict get $found xs] [dict get $found ids] $vgs]
        }
        set diode [diode_current sg13_lv_nmos $finger_w $l $vgs $corner $folder/diode-$name]
        dict set law $name [dict create peak_vgs [dict get $found vgs] vgs $vgs \
            detector $current replica [expr {$diode * $replica_fingers}]]
    }
    return $law
}

# Gate voltage below a peak where d2Id/dVg2 falls to a fraction of it
proc ::burlix::detector::below_peak {xs d2 peak_vgs fraction} {
    if {$fraction <= 0 || $fraction > 1} {
        error "burlix: a bias point of $fraction lies outside 0 to 1"
    }
    set top [interpolate $xs $d2 $peak_vgs]
    set target [expr {$fraction * $top}]
    for {set k [llength $xs]} {[incr k -1] > 0} {} {
        set x [lindex $xs $k]
        if {$x > $peak_vgs} continue
        set high [lindex $d2 $k]
        set low [lindex $d2 [expr {$k - 1}]]
        if {$low <= $target && $high >= $target} {
            set a [lindex $xs [expr {$k - 1}]]
            return [expr {$a + ($target - $low) / ($high - $low) * ($x - $a)}]
        }
    }
    error "burlix: d2Id/dVg2 never falls to $fraction of its peak below [format %.3f $peak_vgs] V"
}

# Current of a diode-connected finger at a gate voltage
proc ::burlix::detector::diode_current {device w l vgs corner folder} {
    set lines [list "vg g 0 $vgs" "XM1 g g 0 0 $device w=${w}u l=${l}u ng=1 m=1" \
        ".options reltol=1e-7 abstol=1e-14 vntol=1e-9" .control op \
        "let idiode = -i(vg)" "echo idiode = \$&idiode" .endc]
    set deck [::burlix::ngspice::deck "diode $device $w/$l" [::burlix::kit::header $corner] [list [join $lines \n]]]
    return [dict get [::burlix::ngspice::run $folder $deck {idiode}] idiode]
}

# Rectified current of the cell at its own bias
#
# The carrier reaches the gate through the 10 pF coupling capacitor of the
# off-chip network, so the cell's replica and feed set the bias as they do
# in the receiver. Copies at +A and -A and a copy without carrier are read as
# in the bias search, with their drains held and their loads off.
proc ::burlix::detector::cell_rectified {header netlist bias frequency points settle average folder} {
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
        "meas tran still avg i(vdrainz) from=$from to=$finish" \
        "let rectified = still - (plus + minus) / 2" "let idet = -still" \
        "echo rectified = \$&rectified" "echo idet = \$&idet" .endc
    set deck [::burlix::ngspice::deck "detector carrier" $header [list $netlist [join $lines \n]]]
    return [::burlix::ngspice::run $folder $deck {rectified idet}]
}

# Carrier ripple at the cell's output with its real load
#
# The drain settles through RT and CBYP for five time constants of 2 us
# before the last period is read. Its DC level goes on moving for tens of
# microseconds, as the carrier shifts the gate through the 10 pF coupling
# capacitor and the feed, but the ripple does not.
proc ::burlix::detector::cell_ripple {header netlist sizes bias frequency points folder {settle 10e-6}} {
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
    return [dict create ripple_mv [expr {1000 * ([dict get $figures top] - [dict get $figures bottom])}]]
}

# Compare the cell's rectified current at the short form and at 1 GHz
#
# carrier_ratio takes both with the default model. nqs_ratio compares the
# RF model with the default one at 1 GHz, at the typical corner only: the
# kit's RF model widens a device's charge by 0.48 um (dwq), which suits wide
# RF fingers but not these, and in the extracted cell it failed to start at
# ff_hot and sf. Its charge nodes settle for 50 periods, and its DC current
# must then match the default's.
proc ::burlix::detector::carrier {header netlist sizes bias folder {compare_models 0}} {
    variable carrier
    variable points
    variable short_form
    variable short_points
    set fast [cell_rectified $header $netlist $bias $carrier $points 3 10 $folder/fast]
    set short [cell_rectified $header $netlist $bias $short_form $short_points 3 10 $folder/short]
    set ripple [cell_ripple $header $netlist $sizes $bias $short_form $short_points $folder/ripple]
    set figures [dict create \
        carrier_ratio [expr {[dict get $short rectified] / [dict get $fast rectified]}] \
        ripple_mv [dict get $ripple ripple_mv] \
        rectified_na [expr {1e9 * [dict get $fast rectified]}] \
        short_form_na [expr {1e9 * [dict get $short rectified]}] \
        idet_ua [expr {1e6 * [dict get $fast idet]}]]
    if {!$compare_models} {
        return $figures
    }

    # Drive the gate at the replica's bias for the model comparison
    # The gate is driven directly, because with the RF model on the floating
    # gate node the detector settled to 25 % more DC current.
    set gate [dict get [cell_bias $header $netlist $sizes $bias $folder/bias] vgate]
    lassign [cell_search $header $netlist $bias [list $gate] $carrier $points $folder/qs 50 10] qs qs_current
    lassign [cell_search $header [rf_model $netlist] $bias [list $gate] $carrier $points $folder/rf 50 10] rf rf_current
    if {abs($rf_current / $qs_current - 1) > 1e-3} {
        error "burlix: the RF model has not settled ($rf_current A against $qs_current A)"
    }
    dict set figures nqs_ratio [expr {$rf / $qs}]
    return $figures
}
