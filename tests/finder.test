# Detector finder tests

namespace import -force tcltest::*

set corners [::burlix::kit::corners signoff/wurx.limits.toml]
set tt [::burlix::kit::corner $corners tt]
set runs [file join build tests runs]

proc samples {from to count function} {
    set xs {}
    set ys {}
    for {set k 0} {$k < $count} {incr k} {
        set x [expr {$from + $k * ($to - $from) / ($count - 1.0)}]
        lappend xs $x
        lappend ys [apply [list x $function] $x]
    }
    return [list $xs $ys]
}

proc near {value reference tolerance} {
    return [expr {abs($value - $reference) <= $tolerance}]
}

# Find one clear peak
test finder-parabola {the peak of a sampled parabola is found exactly} -body {
    lassign [samples 0.3 0.7 41 {expr {5.0 - 200 * ($x - 0.4637) ** 2}}] xs ys
    set found [::burlix::peak::peak $xs $ys]
    list [near [dict get $found x] 0.4637 1e-9] [near [dict get $found y] 5.0 1e-9]
} -result {1 1}

# Pick the higher of two unequal peaks, in both orders
test finder-higher-right {of two peaks the higher, on the right, is taken} -body {
    lassign [samples 0 1 101 {expr {exp(-1.0 * (($x - 0.3) / 0.05) ** 2) + 2 * exp(-1.0 * (($x - 0.7) / 0.05) ** 2)}}] xs ys
    format %.2f [dict get [::burlix::peak::peak $xs $ys] x]
} -result 0.70

test finder-higher-left {of two peaks the higher, on the left, is taken} -body {
    lassign [samples 0 1 101 {expr {2 * exp(-1.0 * (($x - 0.3) / 0.05) ** 2) + exp(-1.0 * (($x - 0.7) / 0.05) ** 2)}}] xs ys
    format %.2f [dict get [::burlix::peak::peak $xs $ys] x]
} -result 0.30

# Refuse curves without a peak
test finder-rising {a rising curve has no peak} -body {
    lassign [samples 0 1 21 {expr {$x * $x}}] xs ys
    ::burlix::peak::peak $xs $ys
} -returnCodes error -match glob -result {*greatest at its last point*}

test finder-falling {a falling curve has no peak} -body {
    lassign [samples 0 1 21 {expr {1 - $x}}] xs ys
    ::burlix::peak::peak $xs $ys
} -returnCodes error -match glob -result {*greatest at its first point*}

foreach {name xs ys message} {
    garbled {0 1 2 3 4} {1 2 x 2 1}         {*'x' in a curve is not a number*}
    nan     {0 1 2 3 4} {1 2 NaN 2 1}       {*'NaN' in a curve is not a number*}
    lengths {0 1 2 3 4} {1 2 3 2}           {*5 x values and 4 y values*}
    short   {0 1 2 3}   {1 2 2 1}           {*too short to hold a peak*}
    spacing {0 1 2 4 5} {1 2 3 2 1}         {*not evenly spaced*}
    order   {4 3 2 1 0} {1 2 3 2 1}         {*must rise*}
} {
    test finder-$name "a $name curve is refused" -body [list ::burlix::peak::peak $xs $ys] \
        -returnCodes error -match glob -result $message
}

# Fit the top of a broad, noisy curve
test finder-fit {a least-squares parabola finds the top of a noisy curve within a tenth of a step} -body {
    set noise {0.3 -0.5 0.2 0.4 -0.3 -0.2 0.5 -0.4 0.1}
    lassign [samples 0.445 0.485 9 {expr {1700.0 - 20000 * ($x - 0.4662) ** 2}}] xs ys
    set ys [lmap y $ys n $noise {expr {$y + $n}}]
    near [dict get [::burlix::peak::fit_peak $xs $ys 3] x] 0.4662 0.0005
} -result 1

# Fit a window cut short by the end of the points
#
# The greatest sample lies next to the end, so the window holds three points
# on one side and one on the other. An earlier solver got the curvature's
# sign wrong for such windows and called a clean top a valley.
foreach {name top} {
    last  0.4725
    first 0.4505
} {
    test finder-fit-near-$name "a parabola whose top lies near the $name of seven points is fitted exactly" -body [list \
        apply {{top} {
            lassign [samples 0.445 0.475 7 [list expr "1.85 - 2000 * (\$x - $top) ** 2"]] xs ys
            format %.5f [dict get [::burlix::peak::fit_peak $xs $ys 3] x]
        }} $top] -result [format %.5f $top]
}

test finder-fit-valley {points that bend upwards hold no top} -body {
    ::burlix::peak::fit_peak {0 1 2 3 4 5 6} {5 4 3.5 6 3.5 4 5} 3
} -returnCodes error -match glob -result {*bend upwards*}

# Choose the best fitting row, in both orders
test finder-choose-order {the best step over noise among fitting rows is chosen in either order} -body {
    set rows {{name a ratio 12 fits 1} {name b ratio 18 fits 1} {name c ratio 30 fits 0}}
    list [dict get [::wurx::detector::choose $rows] name] \
        [dict get [::wurx::detector::choose [lreverse $rows]] name]
} -result {b b}

test finder-choose-none {a study where no row fits is refused} -body {
    ::wurx::detector::choose {{name a ratio 12 fits 0}}
} -returnCodes error -match glob -result {*no candidate fits*}

# Change only the detector to the RF model
test finder-rf-model {only NMOS devices with their gate on rf take the RF model} -body {
    set netlist "X1 vd rf vss vss sg13_lv_nmos w=0.27u l=10u\nX2 irep irep vss vss sg13_lv_nmos w=0.27u l=10u\nX3 vd iload vdd vdd sg13_lv_pmos w=0.5u l=10u"
    lmap line [split [::wurx::detector::rf_model $netlist] \n] {string match *rfmode=1 $line}
} -result {1 0 0}

test finder-rf-none {a netlist without a detector is refused} -body {
    ::wurx::detector::rf_model "X2 irep irep vss vss sg13_lv_nmos w=0.27u l=10u"
} -returnCodes error -match glob -result {*no NMOS with its gate on rf*}

# Compare the table's peak with a sweep of the device
test finder-table-sweep {the table's peak of a 1/10 um NMOS matches a direct sweep} -body {
    set table [::burlix::table::load [::burlix::table::file_name build/tables sg13_lv_nmos tt]]
    set looked [::burlix::peak::table_peak $table 1.0 10]
    set swept [::burlix::peak::sweep_peak sg13_lv_nmos 1 10 1 $tt $runs/finder-sweep]
    puts [format "tests: peak from the table %.4f V %.4g A, from a sweep %.4f V %.4g A" \
        [dict get $looked vgs] [dict get $looked current] [dict get $swept vgs] [dict get $swept current]]
    list [near [dict get $looked vgs] [dict get $swept vgs] 0.003] \
        [expr {abs([dict get $looked current] / [dict get $swept current] - 1) < 0.02}]
} -result {1 1}

# Build the width in 1 um fingers, as the table's, and sweep it
#
# The device takes the nearest whole number of fingers, so it should carry the
# asked current scaled by fingers over width. A width off by any factor moves
# that scaled current by the same factor.
test finder-table-width {a width from the table, built in 1 um fingers, carries the asked current on its peak within 2 %} -body {
    set table [::burlix::table::load [::burlix::table::file_name build/tables sg13_lv_nmos tt]]
    set asked 3e-6
    set w [::burlix::peak::table_width $table 10 $asked]
    set fingers [expr {max(1, round($w))}]
    set swept [::burlix::peak::sweep_peak sg13_lv_nmos $fingers 10 $fingers $tt $runs/finder-width]
    set expected [expr {$asked * $fingers / $w}]
    puts [format "tests: width %.3f um for %.3g A, %d fingers carry %.4g A against %.4g A" \
        $w $asked $fingers [dict get $swept current] $expected]
    near [expr {[dict get $swept current] / $expected}] 1 0.02
} -result 1

# Compare the measured rectified current with (A^2/4) d2Id/dVg2
test finder-device-step {a 0.6/8 um NMOS rectifies (A^2/4) d2Id/dVg2 at 1 GHz within 5 %} -body {
    set swept [::burlix::peak::sweep_peak sg13_lv_nmos 0.6 8 1 $tt $runs/finder-step-peak]
    set measured [::burlix::peak::device_step sg13_lv_nmos 0.6 8 1 [dict get $swept vgs] $tt $runs/finder-step]
    set hand [expr {0.02 ** 2 / 4 * [dict get $swept d2]}]
    puts [format "tests: rectified %.4g A, (A^2/4) d2Id/dVg2 %.4g A" [dict get $measured step] $hand]
    expr {abs([dict get $measured step] / $hand - 1) < 0.05}
} -result 1

test finder-cell-step {the cell's transient search rectifies (A^2/4) d2Id/dVg2 at its peak within 5 %} -body {
    set netlist [::burlix::read_text build/netlist/wurx_detector.spice]
    set header [::burlix::kit::header $tt]
    set law [::wurx::detector::bias tt]
    set sweep [::wurx::detector::cell_sweep $header $netlist $law $runs/finder-cell-sweep]
    set inner [dict get $sweep inner]
    set k [expr {int(round(([dict get $sweep vgs] - [lindex $inner 0]) / $::wurx::detector::step))}]
    set bias [lindex $inner $k]
    set hand [expr {0.02 ** 2 / 4 * [lindex [dict get $sweep d2s] $k]}]
    lassign [::wurx::detector::cell_search $header $netlist $law [list $bias] 1e9 100 $runs/finder-cell-search] steps
    puts [format "tests: cell rectified %.4g A at %.3f V, (A^2/4) d2Id/dVg2 %.4g A" [lindex $steps 0] $bias $hand]
    expr {abs([lindex $steps 0] / $hand - 1) < 0.05}
} -result 1
