# wurx_detector benches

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

    # Solve the imbalance's operating point these ways, in turn
    variable solvers {
        {reltol=1e-5 abstol=1e-14 vntol=1e-9 noopiter}
        {reltol=1e-5 abstol=1e-14 vntol=1e-9}
        {reltol=1e-6 abstol=1e-14 vntol=1e-9 noopiter}
    }

    # Search two steps either side of the sweep's peak
    #
    # Each bias starts from its own operating point, so one period settles
    # the rectified current, and three more average it.
    variable search {reach 2 settle 1 average 3}

    # Set the least coupling capacitor at rf
    variable coupling 10p

    # Draw the same seeds as sign-off
    variable seeds 40

    # Name what the sign-off figures depend on
    #
    # The imbalance bench feeds the cell from the bias cell's schematic.
    variable signoff_inputs {build/netlist/wurx_detector.spice build/netlist/wurx_bias.spice
        build/design/detector_bias.tcl layout/wurx_detector.tcl layout/magic.tcl layout/extblock.py}
    variable bench_settings {drain step amplitude carrier points short_form short_points search coupling seeds}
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

# Search gate biases for the largest rectified current
#
# Run each bias in a deck of its own from the operating point at that bias,
# all decks at once, with two copies of the cell whose gates see the carrier
# at +A and -A. Their mean holds only even orders, which cancels the
# capacitive drain current, far larger than the step, sample by sample. A
# copy without carrier would stay at the operating point, so the current
# without carrier is the transient's first point, and no bias step drives
# the slow nodes of the extracted resistors, which in a staircase of biases
# coupled up to 0.8 nA into the drain. The kit's RF model does not start at
# its own steady state, so with still set a third copy without carrier is
# averaged over the same window instead.
#
# Take each copy's difference from the current without carrier inside
# ngspice and print it with twelve digits, because a measure prints seven,
# which left the rectified current in steps of 0.1 pA against a top at
# ff_hot that changes by 1 pA over the search. Solve with ngspice's own
# sparse solver, because on the extracted cell with its load running KLU
# cut the time step below 1 ps at ss_cold and fs and took hours.
proc ::wurx::detector::cell_search {header netlist bias biases frequency points folder {settle 1} {average 3} {still 0}} {
    variable drain
    variable amplitude
    set period [expr {1.0 / $frequency}]
    set tstep [expr {$period / $points}]
    set from [expr {$settle * $period}]
    set finish [expr {($settle + $average) * $period}]
    set replica [dict get $bias replica]
    set sink [load_sink $bias]

    # Drive the cell copies at each bias
    set sources [list "vplus rfp bias sin(0 $amplitude $frequency)" "vminus rfn bias sin(0 -$amplitude $frequency)"]
    set sides {p n}
    set without "let still = i(vdrainp)\[0\]"
    if {$still} {
        lappend sources "vzero rfz bias 0"
        lappend sides z
        set without "meas tran quiet avg i(vdrainz) from=$from to=$finish\nlet still = quiet"
    }
    set jobs {}
    set k 0
    foreach gate $biases {
        set lines [list "vbias bias 0 $gate" {*}$sources]
        foreach side $sides {
            lappend lines "vdrain$side vd$side 0 $drain" "ireplica$side 0 irep$side $replica" \
                "vsupply$side vdd$side 0 {vdd}" "rload$side iload$side 0 $sink" \
                [instance x$side $netlist [list vdd vdd$side vss 0 rf rf$side vref vd$side irep irep$side \
                    iload iload$side vd vd$side acq 0]]
        }
        lappend lines ".options reltol=1e-5 abstol=1e-12 vntol=1e-9" .control "set numdgt=12" \
            "tran $tstep $finish 0 $tstep" \
            "meas tran plus avg i(vdrainp) from=$from to=$finish" \
            "meas tran minus avg i(vdrainn) from=$from to=$finish" \
            $without "let supply = i(vsupplyp)\[0\]" "let sink = v(iloadp)\[0\]" \
            "let rise = plus - still" "let fall = minus - still" "print rise fall still supply sink" .endc
        set deck [::burlix::ngspice::deck "detector search at $gate V" $header [list $netlist [join $lines \n]]]
        lappend jobs [list $folder/bias-$k $deck {rise fall still supply sink}]
        incr k
    }
    set steps {}
    set currents {}
    foreach figures [::burlix::ngspice::run_all $jobs] {
        lappend steps [::burlix::measure::rectified [dict get $figures rise] [dict get $figures fall] 0]
        lappend currents [expr {-[dict get $figures still] - [dict get $figures supply]
            - [dict get $figures sink] / $sink}]
    }
    return [list $steps $currents]
}

# Check the bias by search
proc ::wurx::detector::detbias {header netlist sizes law folder} {
    variable step
    variable carrier
    variable points
    variable search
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
    set reach [dict get $search reach]
    set first [expr {$centre - $reach}]
    set last [expr {$centre + $reach}]
    if {$first < 0 || $last >= [llength $xs]} {
        error "burlix: the d2Id/dVg2 peak at [dict get $sweep vgs] V lies too near the end of the sweep"
    }

    # Search the nearby biases
    set biases [lrange $xs $first $last]
    lassign [cell_search $header $netlist $law $biases $carrier $points $folder/search \
        [dict get $search settle] [dict get $search average]] rectified
    set best [::burlix::peak::fit_peak $biases $rectified $reach]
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
# floating gate node the detector settled to 25 % more DC current. Settle the
# RF model for 50 periods with a copy without carrier, because its charge
# nodes start far from steady state, and run it first, because on the
# extracted cell it stops at its first time point. The default model starts
# at its steady state, so one period settles it.
proc ::wurx::detector::nqs {header netlist sizes bias folder} {
    variable carrier
    variable points
    set gate [dict get [cell_bias $header $netlist $sizes $bias $folder/bias] vgate]
    lassign [cell_search $header [rf_model $netlist] $bias [list $gate] $carrier $points $folder/rf 50 10 1] rf rf_current
    lassign [cell_search $header $netlist $bias [list $gate] $carrier $points $folder/qs 1 10] qs qs_current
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

# Measure the imbalance fed from the bias cell
#
# Take irep, iload and acq from the schematic of wurx_bias in the same deck,
# so that the bias cell's mismatch is drawn in the same sample as the
# detector's, and hold its other outputs at typical node voltages. Start
# both cells near their running state, the gate at the bias law's voltage.
# Where the operating point fails, try the next way of solving it, because
# no one way solved every sample: on the extracted cell the plain Newton
# iteration left 5 of 80 samples in a false state from which gmin and
# source stepping both failed, and going straight to gmin stepping failed
# for one sample in 80 on the schematic. Refuse a solution with acq high,
# in which the bypass would still hold the gate.
proc ::wurx::detector::fed_imbalance {header netlist bias_netlist sizes gate folder} {
    variable solvers
    set vref [dict get $sizes vref]
    set lines [list "vsupply vdd 0 {vdd}" "vreference vref 0 $vref" "vdrain vd 0 $vref"]
    set nets {vdd vdd vss 0 irep irep iload iload acq acq}
    dict for {name kind} $::wurx::bias::outputs {
        if {$name in {irep iload}} continue
        dict set nets $name held_$name
        lappend lines "vheld_$name held_$name 0 [::wurx::bias::typical_node $name]"
    }
    lappend lines [::wurx::bias::instance xb $bias_netlist $nets] \
        [instance x1 $netlist {vdd vdd vss 0 rf rf vref vref irep irep iload iload vd vd acq acq}] \
        "[::wurx::bias::running_state xb] v(rf)=$gate v(irep)=$gate v(iload)=0.6"
    set control [list .control op "let imbalance = i(vdrain)" "echo imbalance = \$&imbalance" \
        "echo vgate = \$&v(rf)" "echo acq = \$&v(acq)" .endc]
    set solved 0
    foreach options $solvers {
        set deck [::burlix::ngspice::deck "detector imbalance fed from wurx_bias" $header \
            [list $bias_netlist $netlist [join [concat $lines [list ".options $options"] $control] \n]]]
        if {![catch {::burlix::ngspice::run $folder $deck {imbalance vgate acq}} figures]} {
            set solved 1
            break
        }
        if {![regexp {gmin stepping failed|source stepping failed} $figures]} {
            error $figures
        }
    }
    if {!$solved} {
        error $figures
    }
    if {[dict get $figures acq] > 0.1} {
        error "burlix: acq is [format %.3g [dict get $figures acq]] V in the imbalance's operating point, so the bypass still holds the gate (run in $folder)"
    }
    return $figures
}

# Run the imbalance bench for one sample
proc ::wurx::detector::imbalance {header netlist bias_netlist sizes law folder} {
    set figures [fed_imbalance $header $netlist $bias_netlist $sizes [dict get $law vgs] $folder]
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
    set feed [::wurx::schematic wurx_bias]
    ::wurx::announce wurx_detector imbalance $corner
    if {[info exists ::env(SIGNOFF_CORNER)]} {
        print [imbalance $header $netlist $feed $sizes [bias $corner] $folder]
        return
    }
    set limits [::burlix::kit::corner [::burlix::kit::corners [dict get $design limits]] $corner]
    puts "burlix: seeds 1 to $seeds"
    set values {}
    for {set seed 1} {$seed <= $seeds} {incr seed} {
        set figures [imbalance [::burlix::kit::mismatch_header $limits $seed] $netlist $feed $sizes \
            [bias $corner] $folder/seed-$seed]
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
    set rows {}
    foreach corner $::wurx::size::imbalance_corners {
        set samples {}
        for {set seed 1} {$seed <= $seeds} {incr seed} { lappend samples ${corner}_sample_$seed }
        lassign [::wurx::signoff_logs $runs wurx_detector imbalance $samples {imbalance_na}] - imbalance
        set statistics [imbalance_statistics [lmap sample $samples {dict get $imbalance $sample imbalance_na}]]
        lappend rows [list $corner [dict get $statistics samples] [format "%.2f nA" [dict get $statistics mean]] \
            [format "%.2f nA" [dict get $statistics sigma]] [format "%.2f nA" [dict get $statistics worst]]]
    }
    set path [file join $folder detector_imbalance.rst]
    ::burlix::write_text $path [table "bin/burlix report-signoff, from the imbalance logs of signoff run signoff/wurx.toml on the extracted cell fed by the schematic of wurx_bias" \
        {Corner Samples Mean Sigma {Farthest from zero}} $rows]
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
