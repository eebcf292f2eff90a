# Peak finder of d2Id/dVg2

namespace eval ::burlix::peak {
    # Set the test drain voltage
    variable drain 0.6

    # Set the sweep's gate step
    variable step 0.005

    # Set the carrier and sampling
    variable amplitude 0.02
    variable carrier 1e9
    variable points 100
}

# Find a curve's peak
proc ::burlix::peak::peak {xs ys} {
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

# Fit a parabola around the peak
#
# Fit by least squares over several points, because the three points nearest
# the greatest sample find the top of a broad, slightly noisy curve far less
# steadily.
proc ::burlix::peak::fit_peak {xs ys half} {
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

    # Solve the normal equations
    set det [expr {$n * ($s2 * $s4 - $s3 * $s3) - $s1 * ($s1 * $s4 - $s3 * $s2) + $s2 * ($s1 * $s3 - $s2 * $s2)}]
    if {$det == 0} {
        error "burlix: the points around the peak do not fix a parabola"
    }
    set a [expr {($t0 * ($s2 * $s4 - $s3 * $s3) - $s1 * ($t1 * $s4 - $s3 * $t2) + $s2 * ($t1 * $s3 - $s2 * $t2)) / $det}]
    set b [expr {($n * ($t1 * $s4 - $t2 * $s3) - $t0 * ($s1 * $s4 - $s3 * $s2) + $s2 * ($s1 * $t2 - $t1 * $s2)) / $det}]
    set c [expr {($n * ($s2 * $t2 - $s3 * $t1) - $s1 * ($s1 * $t2 - $s2 * $t1) + $t0 * ($s1 * $s3 - $s2 * $s2)) / $det}]
    if {$c >= 0} {
        error "burlix: the points around the peak bend upwards, so they hold no top"
    }
    set u [expr {-$b / (2 * $c)}]
    if {$u < [lindex $xs $first] - $origin || $u > [lindex $xs $last] - $origin} {
        error "burlix: the fitted top lies outside the points it was fitted to"
    }
    return [dict create x [expr {$origin + $u}] y [expr {$a + $b * $u + $c * $u * $u}] index $best]
}

# Differentiate twice on inner points
proc ::burlix::peak::second_derivative {xs ys} {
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

# Find the d2Id/dVg2 peak in a table
proc ::burlix::peak::table_peak {table w l {vds ""}} {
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

# Size for a peak current
proc ::burlix::peak::table_width {table l current {vds ""}} {
    set unit [table_peak $table 1.0 $l $vds]
    return [expr {$current / [dict get $unit current]}]
}

# Find a swept device's peak
proc ::burlix::peak::sweep_peak {device w l ng corner folder {vds ""}} {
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

# Find a swept current's peak
proc ::burlix::peak::curve_peak {xs ids} {
    lassign [second_derivative $xs $ids] inner d2
    set found [peak $inner $d2]
    set vgs [dict get $found x]
    return [dict create vgs $vgs d2 [dict get $found y] current [interpolate $xs $ids $vgs] \
        xs $xs ids $ids inner $inner d2s $d2]
}

proc ::burlix::peak::interpolate {xs ys x} {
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

# Read wrdata x-y pairs
proc ::burlix::peak::read_pairs {path} {
    set rows [::burlix::ngspice::read_wrdata $path 2]
    return [list [lmap row $rows {lindex $row 0}] [lmap row $rows {lindex $row 1}]]
}

# Measure one device at its peak
#
# Settle every copy for 50 periods before averaging, because the RF model's
# charge nodes start far from steady state and a 0.6/8 um device needed about
# 20 ns to reach it.
proc ::burlix::peak::device_step {device w l ng vgs corner folder {band {10 20e3}}} {
    variable drain
    variable amplitude
    variable carrier
    variable points
    set period [expr {1.0 / $carrier}]
    set tstep [expr {$period / $points}]
    set settle [expr {50 * $period}]
    set finish [expr {60 * $period}]

    # Drive three copies per model
    set lines [list "vgp gp 0 dc $vgs sin($vgs $amplitude $carrier)" \
        "vgn gn 0 dc $vgs sin($vgs -$amplitude $carrier)" "vg0 g0 0 dc $vgs"]
    set measures {}
    set names {}
    foreach mode {0 1} {
        foreach side {p n 0} {
            set name d$side$mode
            lappend lines "v$name $name 0 $drain" \
                "XM$name $name g$side 0 0 $device w=${w}u l=${l}u ng=$ng m=1 rfmode=$mode"
            lappend measures "meas tran avg_$name avg i(v$name) from=$settle to=$finish"
            lappend names avg_$name
        }
    }
    lappend lines ".options reltol=1e-5 abstol=1e-12 vntol=1e-9" .control "option numdgt=12" \
        "tran $tstep $finish 0 $tstep" {*}$measures .endc
    set header [::burlix::kit::header $corner]
    set deck [::burlix::ngspice::deck "step $device $w/$l" $header [list [join $lines \n]]]
    set figures [::burlix::ngspice::run $folder $deck $names]

    # Compare the models
    foreach mode {0 1} {
        set step$mode [::burlix::measure::rectified [dict get $figures avg_dp$mode] \
            [dict get $figures avg_dn$mode] [dict get $figures avg_d0$mode]]
        set dc$mode [expr {-[dict get $figures avg_d0$mode]}]
    }
    if {$step0 <= 0} {
        error "burlix: $device $w/$l rectifies no current at $vgs V ($step0 A)"
    }
    if {abs($dc1 / $dc0 - 1) > 1e-3} {
        error "burlix: the RF model of $device $w/$l has not settled ($dc1 A against $dc0 A)"
    }

    # Integrate the baseband drain noise
    set lines [list "vg g 0 dc $vgs ac 1" "vd d 0 $drain" "XM1 d g 0 0 $device w=${w}u l=${l}u ng=$ng m=1"]
    set noise [::burlix::measure::current_noise $header $lines vd vg $band $folder-noise]
    return [dict create step $step0 step_rf $step1 \
        nqs_ratio [::burlix::measure::ratio nqs_ratio $step1 $step0] \
        current $dc0 current_rf $dc1 noise $noise]
}

# Measure a diode finger's current
#
# Give a stack of fingers in series as its count, for a replica longer than
# the models' valid length.
proc ::burlix::peak::diode_current {device w l vgs corner folder {stack 1}} {
    set lines [list "vg g 0 $vgs"]
    set from g
    for {set k 1} {$k <= $stack} {incr k} {
        set to [expr {$k == $stack ? 0 : "n$k"}]
        lappend lines "XM$k $from g $to 0 $device w=${w}u l=${l}u ng=1 m=1"
        set from $to
    }
    lappend lines ".options reltol=1e-7 abstol=1e-14 vntol=1e-9" .control op \
        "let idiode = -i(vg)" "echo idiode = \$&idiode" .endc
    set deck [::burlix::ngspice::deck "diode $device $w/$l" [::burlix::kit::header $corner] [list [join $lines \n]]]
    return [dict get [::burlix::ngspice::run $folder $deck {idiode}] idiode]
}
