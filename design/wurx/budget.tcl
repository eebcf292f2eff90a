# wurx sensitivity budget

namespace eval ::wurx::budget {
    # Set the area rules
    variable cap_density 1.5e-15
    variable sheet_ohms 260.0
    variable square_um2 0.34
    variable wiring 0.2

    # Set the integration grids
    variable steps_per_tau 200
    variable max_steps 1000000
    variable per_decade 100

    variable risk_db 3.0

    variable knob_rules {
        gain_db any
        chain_pole_hz positive
        chain_poles count
        loop_tau_s positive
        threshold_ratio fraction
        hysteresis_v nonnegative
        sample_s positive
        run_s nonnegative
        integrator_gm_s positive
        leakage_a nonnegative
        bleed_a nonnegative
        offset_sigma_v nonnegative
        chain_noise_v_per_rthz nonnegative
        noise_factor positive
        offset_sigmas positive
        target_k positive
    }

    variable inequalities {
        k1 {Vth - H/2 >= E}
        k2 {S >= Vth + H/2 + E}
    }
}

# Read one number against its rule
#
# Accept plain decimals only, because Tcl also reads 0x10, NaN and Inf as
# doubles.
proc ::wurx::budget::number {where key value rule} {
    if {![regexp {^\s*[+-]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][+-]?[0-9]+)?\s*$} $value]} {
        error "burlix: budget $where: $key is '$value', not a number"
    }
    set number [expr {double([string trim $value])}]
    if {[string match -nocase *inf* $number]} {
        error "burlix: budget $where: $key is '$value', not a finite number"
    }
    switch -- $rule {
        positive {
            if {$number <= 0} { error "burlix: budget $where: $key is $value, not positive" }
        }
        nonnegative {
            if {$number < 0} { error "burlix: budget $where: $key is $value, below zero" }
        }
        fraction {
            if {$number <= 0 || $number >= 1} {
                error "burlix: budget $where: $key is $value, not between 0 and 1"
            }
        }
        count {
            if {$number < 1 || $number != floor($number)} {
                error "burlix: budget $where: $key is $value, not a whole number of 1 or more"
            }
            return [expr {int($number)}]
        }
    }
    return $number
}

# Read a value that must be present
proc ::wurx::budget::field {where values key rule} {
    if {![dict exists $values $key]} {
        error "burlix: budget $where: $key is missing"
    }
    return [number $where $key [dict get $values $key] $rule]
}

# Check the knobs
proc ::wurx::budget::knobs {knobs} {
    variable knob_rules
    if {[catch {dict size $knobs}]} {
        error "burlix: budget knobs are not a dict: $knobs"
    }
    set checked {}
    dict for {key rule} $knob_rules {
        dict set checked $key [field knobs $knobs $key $rule]
    }
    return $checked
}

# Check one point
proc ::wurx::budget::point {point index} {
    if {[catch {dict size $point}]} {
        error "burlix: budget point $index is not a dict: $point"
    }
    if {![dict exists $point corner] || [string trim [dict get $point corner]] eq ""} {
        error "burlix: budget point $index: corner is missing"
    }
    set corner [dict get $point corner]
    set temp [field "point $corner" $point temp any]
    if {$temp <= -273.15} {
        error "burlix: budget point $corner: temp is $temp degC, below absolute zero"
    }
    set where "point $corner at [format %g $temp] degC"
    set step [field $where $point step_v positive]

    # Check the density
    if {![dict exists $point density]} {
        error "burlix: budget $where: density is missing"
    }
    set density [dict get $point density]
    if {[catch {llength $density} count] || $count < 2} {
        error "burlix: budget $where: density needs two or more {frequency_hz v_per_rthz} pairs"
    }
    set pairs {}
    foreach pair $density {
        if {[llength $pair] != 2} {
            error "burlix: budget $where: density holds '$pair', not a {frequency_hz v_per_rthz} pair"
        }
        set frequency [number $where "density frequency" [lindex $pair 0] positive]
        set value [number $where "density at $frequency Hz" [lindex $pair 1] positive]
        if {[llength $pairs] && $frequency <= [lindex $pairs end 0]} {
            error "burlix: budget $where: density does not rise in frequency at $frequency Hz"
        }
        lappend pairs [list $frequency $value]
    }

    # Check the currents
    if {![dict exists $point currents]} {
        error "burlix: budget $where: currents is missing"
    }
    set currents {}
    if {[catch {dict size [dict get $point currents]}]} {
        error "burlix: budget $where: currents is not a dict of block and current"
    }
    dict for {block current} [dict get $point currents] {
        dict set currents $block [number $where "current of $block" $current any]
    }
    return [dict create corner $corner temp $temp step $step density $pairs currents $currents where $where]
}

# Find the step that survives the loop
#
# The chain is a cascade of equal real poles driven by the full step less the
# loop's correction c, and the loop integrates the chain output y until it
# reaches Vth. The path up to the crossing does not depend on Vth, so the
# first time y meets ratio (full - c) is already the fixed point of
# Vth = ratio S, and no iteration is needed. Refuse a crossing below an
# earlier peak of y, because a threshold that low would have tripped at the
# peak, which leaves no consistent step.
proc ::wurx::budget::loss {where full ratio pole poles tau sample} {
    variable steps_per_tau
    variable max_steps
    set chain [expr {1.0 / (2 * acos(-1) * $pole)}]
    set dt [expr {min($chain, $tau) / $steps_per_tau}]
    if {$sample / $dt > $max_steps} {
        error "burlix: budget $where: chain_pole_hz or loop_tau_s needs more than $max_steps steps up to the sample"
    }

    # Step the chain and loop states
    set state [lrepeat [expr {$poles + 1}] 0.0]
    set time 0.0
    set peak 0.0
    set gap [expr {-$ratio * $full}]
    while {$time < $sample} {
        set next [rk4 $state $dt $full $chain $tau]
        set next_output [lindex $next end-1]
        set next_gap [expr {$next_output - $ratio * ($full - [lindex $next end])}]
        if {$next_gap >= 0} {
            if {$next_output < $peak} {
                error "burlix: budget $where: the loop takes the step before it reaches the threshold"
            }
            set fraction [expr {$gap / ($gap - $next_gap)}]
            set correction [expr {[lindex $state end] + $fraction * ([lindex $next end] - [lindex $state end])}]
            return [dict create step [expr {$full - $correction}] time [expr {$time + $fraction * $dt}]]
        }
        set state $next
        set peak [expr {max($peak, $next_output)}]
        set gap $next_gap
        set time [expr {$time + $dt}]
    }
    error "burlix: budget $where: the step does not reach the threshold before the sample at [format %g [expr {1e6 * $sample}]] us"
}

# Take one Runge-Kutta step
proc ::wurx::budget::rk4 {state dt full chain tau} {
    set k1 [slope $state $full $chain $tau]
    set k2 [slope [advance $state $k1 [expr {$dt / 2}]] $full $chain $tau]
    set k3 [slope [advance $state $k2 [expr {$dt / 2}]] $full $chain $tau]
    set k4 [slope [advance $state $k3 $dt] $full $chain $tau]
    return [lmap x $state a $k1 b $k2 c $k3 d $k4 {expr {$x + $dt * ($a + 2 * $b + 2 * $c + $d) / 6}}]
}

proc ::wurx::budget::advance {state slopes dt} {
    return [lmap x $state s $slopes {expr {$x + $dt * $s}}]
}

# Find the slopes of the poles and the loop
proc ::wurx::budget::slope {state full chain tau} {
    set drive [expr {$full - [lindex $state end]}]
    set slopes {}
    foreach x [lrange $state 0 end-1] {
        lappend slopes [expr {($drive - $x) / $chain}]
        set drive $x
    }
    lappend slopes [expr {$drive / $tau}]
    return $slopes
}

# Integrate the noise at the comparator input
#
# Interpolate the density log-log inside each of its intervals, and add the
# first stage's white noise through the same high-pass and low-pass weights.
proc ::wurx::budget::noise {density gain low high poles white} {
    variable per_decade
    set total 0.0
    lassign [lindex $density 0] previous_frequency value
    set previous [noise_power $previous_frequency $value $gain $low $high $poles $white]
    foreach pair [lrange $density 0 end-1] following [lrange $density 1 end] {
        lassign $pair f0 d0
        lassign $following f1 d1
        set count [expr {max(1, int(ceil($per_decade * log10($f1 / $f0))))}]
        for {set j 1} {$j <= $count} {incr j} {
            set frequency [expr {$f0 * ($f1 / $f0) ** (double($j) / $count)}]
            set value [expr {$d0 * ($d1 / $d0) ** (double($j) / $count)}]
            set power [noise_power $frequency $value $gain $low $high $poles $white]
            set total [expr {$total + 0.5 * ($previous + $power) * ($frequency - $previous_frequency)}]
            set previous $power
            set previous_frequency $frequency
        }
    }
    return [expr {sqrt($total)}]
}

proc ::wurx::budget::noise_power {frequency density gain low high poles white} {
    set x [expr {($frequency / $low) ** 2}]
    set highpass [expr {$x / (1 + $x)}]
    set lowpass [expr {(1 + ($frequency / $high) ** 2) ** -$poles}]
    return [expr {($density ** 2 + $white ** 2) * $gain ** 2 * $highpass * $lowpass}]
}

# Evaluate the budget of every point
proc ::wurx::budget::evaluate {points knobs} {
    variable inequalities
    set knobs [knobs $knobs]
    dict with knobs {}
    set gain [expr {10 ** ($gain_db / 20.0)}]
    set low [expr {1 / (2 * acos(-1) * $loop_tau_s)}]
    set results {}
    set index 0
    foreach raw $points {
        incr index
        set point [point $raw $index]
        set where [dict get $point where]
        set temp [dict get $point temp]

        # Find the step after the loop
        set full [expr {$gain * [dict get $point step]}]
        set found [loss $where $full $threshold_ratio $chain_pole_hz $chain_poles $loop_tau_s $sample_s]
        set step [dict get $found step]

        # Sum the error terms
        set noise_rms [noise [dict get $point density] $gain $low $chain_pole_hz $chain_poles $chain_noise_v_per_rthz]
        set droop [expr {($leakage_a + $bleed_a) * $run_s / ($integrator_gm_s * $loop_tau_s)}]
        set offset [expr {$offset_sigmas * $offset_sigma_v}]
        set error_sum [expr {$offset + $droop + $noise_factor * $noise_rms}]

        # Check both inequalities
        set hysteresis [expr {$hysteresis_v * ($temp + 273.15) / 300.15}]
        set threshold [expr {$threshold_ratio * $step}]
        set k1 [expr {($threshold - $hysteresis / 2) / $error_sum}]
        set k2 [expr {($step - $threshold - $hysteresis / 2) / $error_sum}]
        set binding [expr {$k1 <= $k2 ? "k1" : "k2"}]
        set k [expr {min($k1, $k2)}]
        set spare_db [expr {$k > 0 ? 20 * log10($k) : ""}]

        # Find the threshold window at the target
        set margin [expr {$hysteresis / 2 + $target_k * $error_sum}]
        set window_low [expr {$margin / $step}]
        set window_high [expr {($step - $margin) / $step}]

        # Scale to the 10 mV carrier
        set step10 [expr {$step / 4}]
        set k10 [expr {min($k1, ($step10 - $threshold - $hysteresis / 2) / $error_sum)}]

        lappend results [dict create \
            corner [dict get $point corner] temp $temp gain $gain gain_db $gain_db \
            S_v $step Sfull_v $full loss [expr {1 - $step / $full}] t_cross_s [dict get $found time] \
            threshold_ratio $threshold_ratio Vth_v $threshold H_v $hysteresis \
            noise_rms_v $noise_rms droop_v $droop offset_v $offset offset_sigmas $offset_sigmas E_v $error_sum \
            k1 $k1 k2 $k2 k $k spare_db $spare_db binding $binding \
            inequality [dict get $inequalities $binding] \
            window_low $window_low window_high $window_high S10_v $step10 k10 $k10 \
            currents [dict get $point currents] fl_hz $low fc_hz $chain_pole_hz]
    }
    return $results
}

# Judge the points
proc ::wurx::budget::judge {results target_k} {
    variable inequalities
    set target_k [number judge target_k $target_k positive]
    set refused {}
    set risks {}
    foreach result $results {
        set name "[dict get $result corner] at [format %g [dict get $result temp]] degC"
        foreach key {k1 k2} {
            if {[dict get $result $key] < 1} {
                lappend refused [format "%s: %s fails (%s = %.3g)" $name [dict get $inequalities $key] \
                    $key [dict get $result $key]]
            }
        }
        set k [dict get $result k]
        if {$k >= 1 && $k < $target_k} {
            lappend risks [format "%s: spare %.2f dB is under the %.2f dB target (%s binds)" $name \
                [dict get $result spare_db] [expr {20 * log10($target_k)}] [dict get $result binding]]
        }
    }
    return [dict create refused $refused risks $risks]
}

# Tabulate the budget as an RST list table
proc ::wurx::budget::table {results {first ".. Generated by bin/burlix size."}} {
    variable risk_db
    set sigmas [expr {[llength $results] ? [dict get [lindex $results 0] offset_sigmas] : 4}]
    set headings [list Corner Temperature Current Gain "S at 20 mV" "S at 10 mV" Vth H \
        "Offset, [format %g $sigmas] sigma" Droop Noise E "Vth - H/2 >= kE (k1)" \
        "S >= Vth + H/2 + kE (k2)" Spare Risk]
    set rows {}
    foreach result $results {
        set current 0.0
        dict for {block value} [dict get $result currents] {
            set current [expr {$current + $value}]
        }
        set k [dict get $result k]
        set spare [expr {$k > 0 ? [format "%.1f dB" [dict get $result spare_db]] : "none"}]
        set mark [expr {$k < 1 ? "fails" : ($k > 0 && [dict get $result spare_db] < $risk_db ? "risk" : "no")}]
        set row [list [dict get $result corner] "[format %g [dict get $result temp]] degC" \
            [format "%.2f uA" [expr {1e6 * $current}]] [format "%.1f dB" [dict get $result gain_db]]]
        foreach {key format} {S_v %.1f S10_v %.2f Vth_v %.1f H_v %.1f offset_v %.2f droop_v %.2f} {
            lappend row [format "$format mV" [expr {1e3 * [dict get $result $key]}]]
        }
        lappend row [format "%.3f mV rms" [expr {1e3 * [dict get $result noise_rms_v]}]] \
            [format "%.2f mV" [expr {1e3 * [dict get $result E_v]}]] \
            [format %.2f [dict get $result k1]] [format %.2f [dict get $result k2]] $spare $mark
        lappend rows $row
    }

    # Write the list table
    set lines [list $first "" ".. list-table::" "   :header-rows: 1" ""]
    foreach row [linsert $rows 0 $headings] {
        set lead "   * - "
        foreach cell $row {
            lappend lines "$lead$cell"
            set lead "     - "
        }
    }
    return "[join $lines \n]\n"
}

# Find the trim current the canceller needs
#
# Add the imbalance's mean to the spread of the imbalance and the chain's
# offset, because the canceller trims the offset whatever its sign.
proc ::wurx::budget::trim_range {imbalance_sigma_a imbalance_mean_a chain_offset_sigma_v transresistance_ohm sigmas} {
    set imbalance [number trim imbalance_sigma_a $imbalance_sigma_a nonnegative]
    set mean [number trim imbalance_mean_a $imbalance_mean_a any]
    set offset [number trim chain_offset_sigma_v $chain_offset_sigma_v nonnegative]
    set resistance [number trim transresistance_ohm $transresistance_ohm positive]
    set sigmas [number trim sigmas $sigmas positive]
    return [expr {$sigmas * hypot($imbalance, $offset / $resistance) + abs($mean)}]
}

# Estimate the area
#
# Count cap_cmim at its plate density and rppd by its squares, then add the
# top-level wiring as a fraction of the sum.
proc ::wurx::budget::area {items} {
    variable cap_density
    variable sheet_ohms
    variable square_um2
    variable wiring
    if {[catch {dict size $items}]} {
        error "burlix: budget area items are not a dict: $items"
    }
    set areas {}
    set sum 0.0
    dict for {name item} $items {
        if {[catch {dict size $item}] || ![dict exists $item kind]} {
            error "burlix: budget area item $name has no kind"
        }
        set value [field "area item $name" $item value positive]
        switch -- [dict get $item kind] {
            cap { set area [expr {$value / $cap_density}] }
            rppd { set area [expr {$value / $sheet_ohms * $square_um2}] }
            fixed { set area $value }
            default {
                error "burlix: budget area item $name has the kind '[dict get $item kind]', not cap, rppd or fixed"
            }
        }
        dict set areas $name $area
        set sum [expr {$sum + $area}]
    }
    return [dict create items $areas sum_um2 $sum wiring_um2 [expr {$wiring * $sum}] \
        total_um2 [expr {(1 + $wiring) * $sum}]]
}
