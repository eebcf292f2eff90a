# Detector cell noise and imbalance tests

namespace import -force tcltest::*

set corners [::burlix::kit::corners signoff/wurx.limits.toml]
set tt [::burlix::kit::corner $corners tt]
set header [::burlix::kit::header $tt]
set runs [file join build tests runs]
set fixtures [file join tests fixtures detector_noise]
set netlist [::burlix::read_text build/netlist/wurx_detector.spice]
set sizes $::wurx::detector::sizes
set law [::wurx::detector::bias tt]

proc close_to {value reference tolerance} {
    return [expr {abs($value / $reference - 1) <= $tolerance}]
}

proc write_case {name text} {
    set path [file join build tests tmp $name]
    ::burlix::write_text $path $text
    return $path
}

# Sum the noise sources by device
test contributions-total {the devices' sums add up to the run's total noise in power} -body {
    set devices [::wurx::detector::noise_contributions $fixtures/contributions.txt]
    set power 0.0
    dict for {device value} $devices { set power [expr {$power + $value ** 2}] }
    set total [dict get [::burlix::ngspice::figures [::burlix::read_text $fixtures/output.txt] {noise_rms}] noise_rms]
    puts [format "tests: %d devices sum to %.2f uV, the run's total %.2f uV" [dict size $devices] \
        [expr {1e6 * sqrt($power)}] [expr {1e6 * $total}]]
    close_to [expr {sqrt($power)}] $total 0.005
} -result 1

test contributions-bare {the line under a device's bare name is not counted} -body {
    set path [write_case bare.txt "onoise_total_n.x1.xm1.nmos = 9.0e-04\nonoise_total_n.x1.xm1.nmos_flicker = 3.0e-05\nonoise_total_n.x1.xm1.nmos_idid = 4.0e-05\n"]
    format %.3g [dict get [::wurx::detector::noise_contributions $path] x1.xm1]
} -result 5e-05

test contributions-order {the bare line is found whatever its place} -body {
    set path [write_case order.txt "onoise_total_n.x1.xm1.nmos_idid = 4.0e-05\nonoise_total_n.x1.xm1.nmos = 1.0e-06\nonoise_total_n.x1.xm1.nmos_flicker = 3.0e-05\n"]
    format %.3g [dict get [::wurx::detector::noise_contributions $path] x1.xm1]
} -result 5e-05

foreach {name text message} {
    garbled  "onoise_total_n.x1.xm1.nmos_idid = lots\n"     {*holds 'onoise_total_n.x1.xm1.nmos_idid = lots', which is no noise figure*}
    negative "onoise_total_n.x1.xm1.nmos_idid = -1e-6\n"    {*which is no noise figure*}
    empty    "onoise_total = 1e-4\n"                        {*lists no noise sources*}
} {
    test contributions-$name "a $name contribution file is refused" -body [list \
        ::wurx::detector::noise_contributions [write_case $name.txt $text]] \
        -returnCodes error -match glob -result $message
}

test contributions-missing {a missing contribution file is refused} -body {
    ::wurx::detector::noise_contributions build/tests/tmp/absent.txt
} -returnCodes error -match glob -result {*absent.txt is missing*}

# Integrate densities against closed forms
test band-flat {a flat density integrates to its level times the root of the band} -body {
    set density {{1 2e-7} {100 2e-7} {1e4 2e-7} {1e6 2e-7}}
    format %.5g [expr {[::wurx::detector::band_noise $density 10 20e3] / (2e-7 * sqrt(20e3 - 10))}]
} -result 1

test band-flicker {a 1/f density integrates to its level times the root of ln(high/low)} -body {
    set density [lmap f {1 10 100 1e3 1e4 1e5 1e6} {list $f [expr {1e-6 / sqrt($f)}]}]
    format %.5g [expr {[::wurx::detector::band_noise $density 10 20e3] / (1e-6 * sqrt(log(20e3 / 10)))}]
} -result 1

test band-ngspice {the written density integrates to the run's own total within 2 %} -body {
    set density [::burlix::ngspice::read_wrdata $fixtures/density.txt 2]
    set total [dict get [::burlix::ngspice::figures [::burlix::read_text $fixtures/output.txt] {noise_rms}] noise_rms]
    set band [::wurx::detector::band_noise $density 10 20e3]
    puts [format "tests: density integrated %.2f uV, ngspice's total %.2f uV" [expr {1e6 * $band}] [expr {1e6 * $total}]]
    close_to $band $total 0.02
} -result 1

foreach {name density message} {
    falling {{1 1e-7} {100 1e-7} {50 1e-7} {1e6 1e-7}} {*does not rise in frequency at 50 Hz*}
    short   {{100 1e-7} {1e6 1e-7}}                    {*does not cover 10 to 20e3 Hz*}
    empty   {}                                         {*does not cover*}
} {
    test band-$name "a $name density is refused" -body [list \
        ::wurx::detector::band_noise $density 10 20e3] -returnCodes error -match glob -result $message
}

foreach {name first result} {
    covering 10     ok
    short    10.001 refused
} {
    test band-edge-$name "a density that starts at $first Hz is $result for a band from 10 Hz" -body {
        set density [list [list $first 1e-7] {1e4 1e-7} {3e4 1e-7}]
        expr {[catch {::wurx::detector::band_noise $density 10 20e3}] ? "refused" : "ok"}
    } -result $result
}

test band-empty-band {an empty band is refused} -body {
    ::wurx::detector::cell_noise $header $netlist $sizes $law $runs/noise-band {20e3 10}
} -returnCodes error -match glob -result {*band from 20000.0 to 10.0 Hz is empty*}

# Compare the cell's noise with a device alone
#
# The diode input's noise current leaves the mirror multiplied by its ratio,
# so MLD's share at vd is the diode's own short-circuit current noise times
# the ratio and the cell's transresistance.
test noise-mirror {MLD's share at vd is its own current noise times the ratio and RT within 10 %} -body {
    set noise [::wurx::detector::cell_noise $header $netlist $sizes $law $runs/noise-cell]
    set share 0.0
    dict for {device value} [dict get $noise contributions] {
        if {[string match x1.xmld* $device]} { set share [expr {$share + $value ** 2}] }
    }
    set share [expr {sqrt($share)}]

    # Hold the diode at its own voltage and read its current noise
    set load [expr {[dict get $law detector] / [::wurx::detector::load_ratio $sizes]}]
    set lines [list "vsupply vdd 0 1.2" "iload iload 0 $load" "vsource source 0 0 ac 1" "ccouple source iload 1n"]
    foreach device [dict get [::wurx::detector::cell $sizes] devices] {
        lassign $device name kind pins params
        if {![string match MLD* $name]} continue
        lappend lines "X$name [dict get $pins d] [dict get $pins g] [dict get $pins s] vdd sg13_lv_pmos w=[dict get $params w]u l=[dict get $params l]u ng=[dict get $params ng] m=1"
    }
    set lines [list {*}$lines ".options reltol=1e-6" .control op "let vdiode = v(iload)" "echo vdiode = \$&vdiode" .endc]
    set deck [::burlix::ngspice::deck "diode voltage" $header [list [join $lines \n]]]
    set vdiode [dict get [::burlix::ngspice::run $runs/noise-diode-op $deck {vdiode}] vdiode]
    set lines [lreplace [lrange $lines 0 end-6] 1 3 "vhold iload 0 $vdiode" "vsource source 0 0 ac 1" "rsource source 0 1k"]
    set alone [::burlix::measure::current_noise $header $lines vhold vsource {10 20e3} $runs/noise-diode]
    set hand [expr {$alone * [::wurx::detector::load_ratio $sizes] * [dict get $noise transresistance]}]
    puts [format "tests: MLD's share %.2f uV, its own %.3f pA times %.0f and %.3f MOhm %.2f uV" \
        [expr {1e6 * $share}] [expr {1e12 * $alone}] [::wurx::detector::load_ratio $sizes] \
        [expr {1e-6 * [dict get $noise transresistance]}] [expr {1e6 * $hand}]]
    close_to $share $hand 0.10
} -result 1

# Compare the transresistance with RT
#
# The detector's and the load's output resistance lie in parallel with RT,
# which brings the transresistance about 7 % below RT's drawn value.
test noise-transresistance {the transresistance lies below RT with its end resistances and within 10 % of it} -body {
    set noise [::wurx::detector::cell_noise $header $netlist $sizes $law $runs/noise-rt]
    set length [expr {1e-6 * [dict get $sizes segment_l] * [dict get $sizes rt_segments]}]
    set width [expr {1e-6 * [dict get $sizes resistor_w]}]
    set rt [expr {260.0 * $length / ($width + 0.006e-6) + 2 * 35e-6 / $width}]
    puts [format "tests: transresistance %.4f MOhm, RT %.4f MOhm" [expr {1e-6 * [dict get $noise transresistance]}] [expr {1e-6 * $rt}]]
    list [expr {[dict get $noise transresistance] < $rt}] [close_to [dict get $noise transresistance] $rt 0.10]
} -result {1 1}

# Compare the noise bench's step with the square law
#
# The step at vd for a 20 mV carrier is (A²/4) d2Id/dVg2 at the detector's
# peak, with the drain held at 0.6 V as the bench holds it, times the cell's
# resistance at vd. That resistance is found here from the drain's move for
# 20 nA injected at vd, not from the bench's small-signal transfer.
test detnoise-step {the noise bench's step is (A²/4) d2Id/dVg2 at the peak times the resistance at vd within 10 %} -body {
    set figures [::wurx::detector::detnoise $header $netlist $sizes $law $runs/detnoise-step]
    set found [::burlix::peak::sweep_peak sg13_lv_nmos [expr {[dict get $sizes finger_w] * [dict get $sizes fingers]}] \
        [dict get $sizes l] [dict get $sizes fingers] $tt $runs/detnoise-peak]
    set load [expr {[dict get $law detector] / [::wurx::detector::load_ratio $sizes]}]
    set lines [list "vsupply vdd 0 1.2" "vreference vref 0 [dict get $sizes vref]" "vsource source 0 0" \
        "ccouple source rf 10p" "ireplica 0 irep [dict get $law replica]" "iload iload 0 $load" "iinject 0 vd 0" \
        [::wurx::detector::instance x1 $netlist {vdd vdd vss 0 rf rf vref vref irep irep iload iload vd vd acq 0}] \
        ".options reltol=1e-7 abstol=1e-15 vntol=1e-10" .control "dc iinject -10n 10n 20n" \
        "let resistance = (v(vd)\[1\] - v(vd)\[0\]) / 20n" "echo resistance = \$&resistance" .endc]
    set deck [::burlix::ngspice::deck "resistance at vd" $header [list $netlist [join $lines \n]]]
    set resistance [dict get [::burlix::ngspice::run $runs/detnoise-resistance $deck {resistance}] resistance]
    set hand [expr {0.02 ** 2 / 4 * [dict get $found d2] * $resistance}]
    puts [format "tests: detnoise step %.4f mV, (A²/4) d2Id/dVg2 %.4f nA times %.4f MOhm %.4f mV" \
        [dict get $figures step_mv] [expr {1e9 * 0.02 ** 2 / 4 * [dict get $found d2]}] [expr {1e-6 * $resistance}] \
        [expr {1e3 * $hand}]]
    list [close_to [dict get $figures step_mv] [expr {1e3 * $hand}] 0.10] \
        [close_to [dict get $figures step_over_noise] [expr {1e3 * [dict get $figures step_mv] / [dict get $figures noise_uv]}] 1e-9]
} -result {1 1}

# Gather the imbalance statistics
test imbalance-statistics {mean and sigma match a hand calculation} -body {
    set statistics [::wurx::detector::imbalance_statistics {1 2 3 4}]
    list [dict get $statistics mean] [format %.6f [dict get $statistics sigma]] [dict get $statistics samples]
} -result {2.5 1.290994 4}

foreach {name values worst} {
    negative-last  {3 -5} -5
    negative-first {-5 3} -5
    positive-last  {-3 5} 5
    positive-first {5 -3} 5
} {
    test imbalance-worst-$name "the worst sample is the one farthest from zero ($name)" -body {
        format %g [dict get [::wurx::detector::imbalance_statistics $values] worst]
    } -result $worst
}

foreach {name values message} {
    single  {4}       {*1 imbalance samples give no spread*}
    nan     {1 NaN 2} {*an imbalance sample is 'NaN'*}
    garbled {1 x}     {*an imbalance sample is 'x'*}
} {
    test imbalance-$name "a $name sample set is refused" -body [list \
        ::wurx::detector::imbalance_statistics $values] -returnCodes error -match glob -result $message
}

# Compare the fed imbalance with the cell fed from ideal sources
#
# Without mismatch, the detector fed from the bias cell must give the
# imbalance of the detector fed from ideal sources at the currents that the
# bias cell delivers, which a swapped or unfed output would break.
test imbalance-fed {the imbalance fed from wurx_bias equals that of ideal sources at the bias cell's currents within 0.2 nA} -body {
    set feed [::burlix::read_text build/netlist/wurx_bias.spice]
    set fed [::wurx::detector::fed_imbalance $header $netlist $feed $sizes [dict get $law vgs] $runs/fed]
    set found [::wurx::bias::settled_point $header $feed $netlist $runs/fed-bias]
    set alone [::wurx::detector::cell_imbalance $header $netlist $sizes \
        [dict create replica [dict get $found irep] load [dict get $found iload]] $runs/fed-alone]
    set law_fed [::wurx::detector::cell_imbalance $header $netlist $sizes $law $runs/fed-law]
    puts [format "tests: imbalance %.3f nA fed from wurx_bias, %.3f nA from its currents %.1f and %.1f nA, %.3f nA from the law" \
        [expr {1e9 * [dict get $fed imbalance]}] [expr {1e9 * [dict get $alone imbalance]}] \
        [expr {1e9 * [dict get $found irep]}] [expr {1e9 * [dict get $found iload]}] \
        [expr {1e9 * [dict get $law_fed imbalance]}]]
    expr {abs([dict get $fed imbalance] - [dict get $alone imbalance]) < 0.2e-9}
} -result 1

test imbalance-fed-acq {an operating point with acq high is refused} -body {
    set feed [string map {"XMTN3 acq tb vss" "XMTN3 acq vss vss" "XMTP3 acq tb vdd" "XMTP3 acq vss vdd"} \
        [::burlix::read_text build/netlist/wurx_bias.spice]]
    ::wurx::detector::fed_imbalance $header $netlist $feed $sizes [dict get $law vgs] $runs/fed-acq
} -returnCodes error -match glob -result {*acq is 1.2 V in the imbalance's operating point*}

test mismatch-header {the mismatch header draws the corner's mismatch sections with the seed} -body {
    set text [::burlix::kit::mismatch_header $tt 7]
    list [string match "*mos_tt_mismatch*" $text] [string match "*res_typ_mismatch*" $text] \
        [string match "*.option seed=7*" $text]
} -result {1 1 1}

foreach seed {0 -1 x 1.5} {
    test mismatch-seed-$seed "a seed of $seed is refused" -body [list \
        ::burlix::kit::mismatch_header $tt $seed] -returnCodes error -match glob -result {*seed must be a whole number*}
}

# Compare the imbalance with the kit's mismatch coefficients
#
# Sum in power each device's Vt term (gm times the delvto coefficient over
# the root of its area), its mobility term and its width term, taking a
# stack as one device of its whole area. The replica's terms move the gate,
# so they reach the imbalance through the detector's gm/ID.
test imbalance-pelgrom {sigma over 40 seeds matches the kit's coefficients within 25 %} -body {
    set values {}
    for {set seed 1} {$seed <= 40} {incr seed} {
        set figures [::wurx::detector::cell_imbalance [::burlix::kit::mismatch_header $tt $seed] $netlist $sizes $law \
            $runs/imbalance-$seed]
        lappend values [expr {1e9 * [dict get $figures imbalance]}]
    }
    set simulated [dict get [::wurx::detector::imbalance_statistics $values] sigma]

    # Read gm of the detector and of the load's drain segment
    set load [expr {[dict get $law detector] / [::wurx::detector::load_ratio $sizes]}]
    set lines [list "vsupply vdd 0 1.2" "vreference vref 0 [dict get $sizes vref]" "vdrain vd 0 [dict get $sizes vref]" \
        "ireplica 0 irep [dict get $law replica]" "iload iload 0 $load" \
        [::wurx::detector::instance x1 $netlist {vdd vdd vss 0 rf rf vref vref irep irep iload iload vd vd acq 0}] \
        .control op "let gdet = @n.x1.xmdet.nsg13_lv_nmos\[gm\]" "echo gdet = \$&gdet" \
        "let gload = @n.x1.xmload1.nsg13_lv_pmos\[gm\]" "echo gload = \$&gload" .endc]
    set deck [::burlix::ngspice::deck "imbalance hand" $header [list $netlist [join $lines \n]]]
    set op [::burlix::ngspice::run $runs/imbalance-gm $deck {gdet gload}]
    set gdet [dict get $op gdet]
    set current [dict get $law detector]
    set gmid [expr {$gdet / $current}]

    # Take the coefficients from the kit
    set library [::burlix::read_text [file join [::burlix::kit::models] sg13g2_moslv_mismatch.lib]]
    foreach name {nmos_delvto nmos_factuo nmos_dw pmos_delvto pmos_factuo pmos_dw} {
        regexp -line "sg13g2_lv_${name}_mm\\s*=\\s*(\\S+)" $library -> coefficient($name)
    }
    dict with sizes {}
    set det_area [expr {$finger_w * $fingers * $l}]
    set rep_area [expr {$finger_w * $replica_fingers * $l * $replica_stack}]
    set diode_area [expr {$load_finger_w * $diode_fingers * $load_l * $load_stack}]
    set load_area [expr {$load_finger_w * $load_fingers * $load_l * $load_stack}]
    set terms [list \
        [expr {$gdet * $coefficient(nmos_delvto) / sqrt($det_area)}] \
        [expr {$current * $coefficient(nmos_factuo) / sqrt($det_area)}] \
        [expr {$current * $coefficient(nmos_dw) / ($finger_w * $fingers * 1e-6)}] \
        [expr {$gdet * $coefficient(nmos_delvto) / sqrt($rep_area)}] \
        [expr {$current * $coefficient(nmos_factuo) / sqrt($rep_area)}] \
        [expr {$current * $coefficient(nmos_dw) / ($finger_w * $replica_fingers * 1e-6) / sqrt($replica_stack)}] \
        [expr {[dict get $op gload] / $load_stack * $coefficient(pmos_delvto) * hypot(1 / sqrt($diode_area), 1 / sqrt($load_area))}]]
    set power 0.0
    foreach term $terms { set power [expr {$power + $term ** 2}] }
    set hand [expr {1e9 * sqrt($power)}]
    puts [format "tests: imbalance sigma %.2f nA over 40 seeds, from the kit's coefficients %.2f nA (gm/ID %.2f /V)" \
        $simulated $hand $gmid]
    close_to $simulated $hand 0.25
} -result 1

# Hold the load mirror to 1 % of current mismatch
#
# Take the stack's gm as its drain segment's over the number of segments,
# as for one device of the stack's whole length.
test mirror-mismatch {the load mirror's current mismatch from the kit's coefficients is under 1 % (1 sigma)} -body {
    set load [expr {[dict get $law detector] / [::wurx::detector::load_ratio $sizes]}]
    set lines [list "vsupply vdd 0 1.2" "vreference vref 0 [dict get $sizes vref]" "vdrain vd 0 [dict get $sizes vref]" \
        "ireplica 0 irep [dict get $law replica]" "iload iload 0 $load" \
        [::wurx::detector::instance x1 $netlist {vdd vdd vss 0 rf rf vref vref irep irep iload iload vd vd acq 0}] \
        .control op "let gload = @n.x1.xmload1.nsg13_lv_pmos\[gm\]" "echo gload = \$&gload" \
        "let iload = @n.x1.xmload1.nsg13_lv_pmos\[ids\]" "echo iload = \$&iload" .endc]
    set deck [::burlix::ngspice::deck "mirror mismatch" $header [list $netlist [join $lines \n]]]
    set op [::burlix::ngspice::run $runs/mirror-gm $deck {gload iload}]
    set library [::burlix::read_text [file join [::burlix::kit::models] sg13g2_moslv_mismatch.lib]]
    regexp -line {sg13g2_lv_pmos_delvto_mm\s*=\s*(\S+)} $library -> delvto
    regexp -line {sg13g2_lv_pmos_factuo_mm\s*=\s*(\S+)} $library -> factuo
    dict with sizes {}
    set diode_area [expr {$load_finger_w * $diode_fingers * $load_l * $load_stack}]
    set load_area [expr {$load_finger_w * $load_fingers * $load_l * $load_stack}]
    set gmid [expr {[dict get $op gload] / $load_stack / abs([dict get $op iload])}]
    set spread [expr {hypot($gmid * $delvto, $factuo) * hypot(1 / sqrt($diode_area), 1 / sqrt($load_area))}]
    puts [format "tests: load mirror mismatch %.3f %% (1 sigma) at gm/ID %.2f /V" [expr {100 * $spread}] $gmid]
    expr {$spread < 0.01}
} -result 1

# Judge the cell study's variants
set settings [dict create budget_ua 1.8 gate_um2 300 acquisition_us 75]
foreach {name current area offset acquisition fits} {
    inside           1.799 299 4.9   74.9 1
    current-over     1.801 299 4.9   74.9 0
    area-over        1.799 301 4.9   74.9 0
    vd-high          1.799 299 5.01  74.9 0
    vd-low           1.799 299 -5.01 74.9 0
    acquisition-over 1.799 299 4.9   75.1 0
} {
    test cell-fits-$name "a variant $name the budgets is judged so" -body [list \
        ::wurx::detector::cell_fits [dict create current_ua $current gate_um2 $area vd_offset_mv $offset \
            acquisition_us $acquisition] $settings] \
        -result $fits
}

test cell-fits-garbled {a variant with a garbled figure is refused} -body {
    ::wurx::detector::cell_fits {current_ua x gate_um2 1 vd_offset_mv 0 acquisition_us 1} $settings
} -returnCodes error -match glob -result {*current_ua is 'x'*}

test cell-fits-no-acquisition {a variant without its gate settling time is refused} -body {
    ::wurx::detector::cell_fits {current_ua 1 gate_um2 1 vd_offset_mv 0} $settings
} -returnCodes error -match glob -result {*acquisition_us*}

foreach {name rows chosen} {
    better-last  {{name a fits 1 step_over_noise 8} {name b fits 1 step_over_noise 9}} b
    better-first {{name b fits 1 step_over_noise 9} {name a fits 1 step_over_noise 8}} b
    unfit-best   {{name a fits 1 step_over_noise 8} {name c fits 0 step_over_noise 12}} a
} {
    test cell-choose-$name "the best fitting variant is chosen ($name)" -body {
        dict get [::wurx::detector::choose_cell $rows] name
    } -result $chosen
}

test cell-choose-none {no fitting variant is refused} -body {
    ::wurx::detector::choose_cell {{name a fits 0 step_over_noise 8}}
} -returnCodes error -match glob -result {*no cell variant fits*}

foreach {name noises least} {
    within  {5p 190 10p 173 20p 165} 1e-11
    ordered {20p 165 10p 173 5p 190} 1e-11
    edge-in  {5p 173.24 10p 174 20p 165} 5e-12
    edge-out {5p 173.26 10p 173 20p 165} 1e-11
} {
    test coupling-$name "the least coupling capacitor within 5 % of 20 pF is found ($name)" -body {
        set rows [lmap {coupling noise} $noises {dict create feed_segments 25 coupling $coupling noise_uv $noise}]
        format %.3g [::wurx::detector::least_coupling $rows 25]
    } -result $least
}

test coupling-no-widest {a sweep without 20 pF is refused} -body {
    ::wurx::detector::least_coupling {{feed_segments 25 coupling 10p noise_uv 170}} 25
} -returnCodes error -match glob -result {*no run at 20p*}
