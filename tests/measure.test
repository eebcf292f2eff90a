# Measurement tests

namespace import -force tcltest::*

set corners [::burlix::kit::corners signoff/wurx.limits.toml]
set tt [::burlix::kit::corner $corners tt]
set header [::burlix::kit::header $tt]
set runs [file join build tests runs]
set boltzmann 1.380649e-23

proc close_to {value reference tolerance} {
    return [expr {abs($value / $reference - 1) <= $tolerance}]
}

# Read the rectified current of three drain sources
test rectified-rise {a carrier that raises the drain current gives a positive step} -body {
    format %.4g [::burlix::measure::rectified -7.030e-7 -7.010e-7 -7.000e-7]
} -result 2e-09

test rectified-fall {a carrier that lowers the drain current gives a negative step} -body {
    format %.4g [::burlix::measure::rectified -6.970e-7 -6.990e-7 -7.000e-7]
} -result -2e-09

test rectified-order {the two carrier copies may come in either order} -body {
    expr {[::burlix::measure::rectified -7.030e-7 -7.010e-7 -7.000e-7]
        == [::burlix::measure::rectified -7.010e-7 -7.030e-7 -7.000e-7]}
} -result 1

foreach {name values message} {
    nan     {NaN -7e-7 -7e-7}  {*plus copy's average current is 'NaN'*}
    word    {-7e-7 high -7e-7} {*minus copy's average current is 'high'*}
    missing {-7e-7 -7e-7 {}}   {*still copy's average current is ''*}
} {
    test rectified-$name "a $name average is refused" -body [list \
        ::burlix::measure::rectified {*}$values] -returnCodes error -match glob -result $message
}

# Read ratios just past the carrier row's limits
foreach {name numerator denominator result} {
    above  1.051e-9 1e-9 1.051
    below  0.949e-9 1e-9 0.949
    turned 1e-9 1.051e-9 0.9515
} {
    test ratio-$name "a ratio $name the limits is read as it is" -body [list \
        format %.4g [list [::burlix::measure::ratio carrier_ratio $numerator $denominator]]] -result $result
}

foreach {name numerator denominator message} {
    zero     1e-9  0      {*carrier_ratio has no meaning for 1e-9 over 0.0*}
    negative -1e-9 1e-9   {*carrier_ratio has no meaning*}
    garbled  1e-9  x      {*denominator of carrier_ratio is 'x'*}
} {
    test ratio-$name "a ratio with a $name part is refused" -body [list \
        ::burlix::measure::ratio carrier_ratio $numerator $denominator] \
        -returnCodes error -match glob -result $message
}

# Read the swing of a waveform
test swing-read {the swing is the greatest value less the least} -body {
    format %.4f [expr {1000 * [::burlix::measure::swing 0.6035 0.5965]}]
} -result 7.0000

foreach {name top bottom message} {
    swapped 0.5965 0.6035 {*greatest value 0.5965 lies below its least 0.6035*}
    garbled 0.6035 nan    {*least value is 'nan'*}
} {
    test swing-$name "a $name swing is refused" -body [list ::burlix::measure::swing $top $bottom] \
        -returnCodes error -match glob -result $message
}

# Count steps just past the detector_bias row
test steps-past {a bias 5.1 mV from the top is 1.02 steps either side} -body {
    list [format %.3f [::burlix::measure::steps_off 0.4701 0.4650 0.005]] \
        [format %.3f [::burlix::measure::steps_off 0.4599 0.4650 0.005]]
} -result {1.020 1.020}

foreach {name values message} {
    step    {0.47 0.465 0}      {*a sweep step of 0.0 V is no step*}
    garbled {0.47 {} 0.005}     {*search's top is ''*}
} {
    test steps-$name "steps with a $name input are refused" -body [list \
        ::burlix::measure::steps_off {*}$values] -returnCodes error -match glob -result $message
}

# Take the top of the search from the greater of two humps, in both orders
proc humps {left right} {
    set xs {}
    set ys {}
    for {set k 0} {$k < 15} {incr k} {
        set x [expr {0.43 + 0.005 * $k}]
        lappend xs $x
        lappend ys [expr {$left * exp(-1.0 * (($x - 0.445) / 0.006) ** 2) + $right * exp(-1.0 * (($x - 0.485) / 0.006) ** 2)}]
    }
    return [list $xs $ys]
}

test search-top-right {the greater hump on the right is the top} -body {
    format %.3f [dict get [::burlix::peak::fit_peak {*}[humps 1.0 1.3] 1] x]
} -result 0.485

test search-top-left {the greater hump on the left is the top} -body {
    format %.3f [dict get [::burlix::peak::fit_peak {*}[humps 1.3 1.0] 1] x]
} -result 0.445

test search-top-edge {a search greatest at its last bias has no top} -body {
    ::burlix::peak::fit_peak {0.45 0.455 0.46 0.465 0.47} {1 2 3 4 5} 1
} -returnCodes error -match glob -result {*greatest at its last point*}

# Compare integrated noise with 4kT/R over the band
test noise-resistor {an ideal 1 MOhm resistor gives sqrt(4kT/R band) within 0.5 %} -body {
    set lines {"vd d 0 0" "vin in 0 dc 0 ac 1" "rin in 0 1k" "rtest d 0 1meg"}
    set noise [::burlix::measure::current_noise $header $lines vd vin {10 20e3} $runs/noise-ideal]
    set hand [expr {sqrt(4 * $::boltzmann * (27 + 273.15) / 1e6 * (20e3 - 10))}]
    puts [format "tests: 1 MOhm noise %.4g A rms, hand %.4g A rms" $noise $hand]
    close_to $noise $hand 0.005
} -result 1

test noise-rppd {an rppd resistor with no current gives sqrt(4kT/R band) within 2 %} -body {
    set lines {"vd d 0 0" "vin in 0 dc 0 ac 1" "rin in 0 1k" "XR1 d 0 0 rppd w=0.5e-6 l=1946e-6 m=1 b=0"}
    set noise [::burlix::measure::current_noise $header $lines vd vin {10 20e3} $runs/noise-rppd]

    # Take R from a second run with 0.6 V across it
    set deck [::burlix::ngspice::deck "rppd value" $header [list [join {
        "vd d 0 0.6" "XR1 d 0 0 rppd w=0.5e-6 l=1946e-6 m=1 b=0" .control op
        "let resistance = 0.6 / -i(vd)" "echo resistance = $&resistance" .endc} \n]]]
    set resistance [dict get [::burlix::ngspice::run $runs/noise-rppd-value $deck {resistance}] resistance]
    set hand [expr {sqrt(4 * $::boltzmann * (27 + 273.15) / $resistance * (20e3 - 10))}]
    puts [format "tests: rppd of %.4g Ohm, noise %.4g A rms, hand %.4g A rms" $resistance $noise $hand]
    close_to $noise $hand 0.02
} -result 1

foreach {name band message} {
    empty    {20e3 10}   {*a noise band from 20000.0 to 10.0 Hz is empty*}
    zero     {0 20e3}    {*a noise band from 0.0 to 20000.0 Hz is empty*}
    garbled  {10 high}   {*band's upper edge is 'high'*}
} {
    test noise-$name "a $name band is refused" -body [list \
        ::burlix::measure::current_noise $header {"vd d 0 0" "rtest d 0 1meg"} vd vin $band $runs/noise-band] \
        -returnCodes error -match glob -result $message
}

test noise-no-total {a run that prints no total noise fails} -body {
    ::burlix::measure::current_noise $header {"vd d 0 0" "rtest d 0 1meg"} vd no_source {10 20e3} $runs/noise-none
} -returnCodes error -match glob -result {*ngspice*}

# Compare the detector's benches with hand figures and second simulations
set netlist [::burlix::read_text build/netlist/wurx_detector.spice]
set sizes $::wurx::detector::sizes
set law [::wurx::detector::bias tt]

test ripple-hand {the ripple at vd is 2 gm A / (2 pi f C) within 10 %} -body {
    set ripple [dict get [::wurx::detector::cell_ripple $header $netlist $sizes $law 2e6 20 $runs/ripple] ripple_mv]

    # Read gm and the bypass capacitance from an operating point
    set lines [list "vsupply vdd 0 1.2" "vreference vref 0 [dict get $sizes vref]" "vsource source 0 0" \
        "ccouple source rf 10p" "ireplica 0 irep [dict get $law replica]" \
        "iload iload 0 [expr {[dict get $law detector] / [::wurx::detector::load_ratio $sizes]}]" \
        [::wurx::detector::instance x1 $netlist {vdd vdd vss 0 rf rf vref vref irep irep iload iload vd vd acq 0}] \
        .control op "let gm = @n.x1.xmdet.nsg13_lv_nmos\[gm\]" "echo gm = \$&gm" .endc]
    set deck [::burlix::ngspice::deck "ripple hand" $header [list $netlist [join $lines \n]]]
    set gm [dict get [::burlix::ngspice::run $runs/ripple-gm $deck {gm}] gm]
    set capacitance [expr {[dict get $sizes caps] * [dict get $sizes cap_w] * [dict get $sizes cap_l] * 1.5e-15
        + 2 * [dict get $sizes caps] * ([dict get $sizes cap_w] + [dict get $sizes cap_l]) * 40e-18}]
    set hand [expr {1000 * 2 * $gm * 0.02 / (2 * acos(-1) * 2e6 * $capacitance)}]
    puts [format "tests: ripple %.3f mV, 2 gm A / (2 pi f C) %.3f mV with gm %.4g S and C %.4g F" \
        $ripple $hand $gm $capacitance]
    close_to $ripple $hand 0.10
} -result 1

test carrier-hand {the short-form and 1 GHz steps are (A^2/4) d2Id/dVg2 of the cell within 5 %} -body {
    set figures [::wurx::detector::carrier $header $netlist $sizes $law $runs/carrier]
    set sweep [::wurx::detector::cell_sweep $header $netlist $law $runs/carrier-sweep]
    set vgate [dict get [::wurx::detector::cell_bias $header $netlist $sizes $law $runs/carrier-bias] vgate]
    set hand [expr {1e9 * 0.02 ** 2 / 4 * [::burlix::peak::interpolate [dict get $sweep inner] [dict get $sweep d2s] $vgate]}]
    puts [format "tests: short form %.4f nA, 1 GHz %.4f nA, (A^2/4) d2Id/dVg2 %.4f nA, carrier_ratio %.4f" \
        [dict get $figures short_form_na] [dict get $figures rectified_na] $hand [dict get $figures carrier_ratio]]
    list [close_to [dict get $figures short_form_na] $hand 0.05] [close_to [dict get $figures rectified_na] $hand 0.05] \
        [close_to [dict get $figures carrier_ratio] [expr {[dict get $figures short_form_na] / [dict get $figures rectified_na]}] 1e-9]
} -result {1 1 1}

test nqs-device {the cell's nqs_ratio matches that of its detector device alone within 3 %} -body {
    set cell [::wurx::detector::nqs $header $netlist $sizes $law $runs/nqs]
    dict with sizes {}
    set device [::burlix::peak::device_step sg13_lv_nmos [expr {$finger_w * $fingers}] $l $fingers \
        [dict get $cell vgate_v] $tt $runs/nqs-device]
    puts [format "tests: nqs_ratio of the cell %.4f, of the device alone %.4f" \
        [dict get $cell nqs_ratio] [dict get $device nqs_ratio]]
    close_to [dict get $cell nqs_ratio] [dict get $device nqs_ratio] 0.03
} -result 1

test detbias-hand {steps_off of a replica at 0.8 times its current is the hand distance within half a step} -body {
    set shifted [dict replace $law replica [expr {0.8 * [dict get $law replica]}]]
    set figures [::wurx::detector::detbias $header $netlist $sizes $shifted $runs/detbias-shifted]

    # Find the diode's gate voltage at that current in a second sweep
    set current [expr {[dict get $shifted replica] / [dict get $sizes replica_fingers]}]
    set lines [list "vg g 0 0.4"]
    set stack [dict get $sizes replica_stack]
    for {set k 1} {$k <= $stack} {incr k} {
        lappend lines "XM$k [expr {$k == 1 ? "g" : "n$k"}] g [expr {$k == $stack ? 0 : "n[expr {$k + 1}]"}] 0 sg13_lv_nmos w=[dict get $sizes finger_w]u l=[dict get $sizes l]u ng=1 m=1"
    }
    lappend lines ".options reltol=1e-7 abstol=1e-14 vntol=1e-9" .control "dc vg 0.3 0.6 0.001" \
        "let idiode = -i(vg)" "wrdata diode.txt idiode" "echo swept = 1" .endc]
    set deck [::burlix::ngspice::deck "replica diode" $header [list [join $lines \n]]]
    ::burlix::ngspice::run $runs/detbias-diode $deck {swept}
    lassign [::burlix::peak::read_pairs $runs/detbias-diode/diode.txt] gates currents
    set vgate [::burlix::peak::interpolate $currents $gates $current]
    set hand [expr {abs($vgate - [dict get $law peak_vgs]) / 0.005}]
    puts [format "tests: steps_off %.3f with the replica at 0.8 times, hand %.3f (gate %.4f V, peak %.4f V)" \
        [dict get $figures steps_off] $hand $vgate [dict get $law peak_vgs]]
    list [expr {$hand > 3}] [expr {abs([dict get $figures steps_off] - $hand) < 0.5}]
} -result {1 1}
