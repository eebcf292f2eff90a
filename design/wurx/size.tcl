# wurx chain sizing

namespace eval ::wurx::size {
    variable measured design/wurx/detector/measured.tcl
    variable written design/wurx/chain_size.tcl
    variable temperatures {-40 27 85}

    # Draw the imbalance where the detector_imbalance row runs, because its
    # spread is largest at ss_cold
    variable imbalance_corners {tt ss_cold}

    # Plan the cells not built yet
    #
    # Take the block currents from the plan, and the canceller's and the
    # comparator's figures as targets for their own sizing. The canceller must
    # keep the gate on its loop node small enough that the leakage stays near
    # 2 pA at ff_hot, and bleed twice that. The bias cell has 0.6 uA rather
    # than the first plan's 0.4 uA, because a reference core that starts
    # within 30 us draws about 0.45 uA, and the bias cell gives each other
    # block the current named in outputs.
    variable plan {
        currents {bias 0.6e-6 amp 0.5e-6 canceller 0.15e-6 comparator 0.25e-6}
        outputs {iamp1 0.25e-6 iamp2 0.25e-6 icomp 0.1e-6 icanc 0.05e-6}
        hysteresis_v 10e-3
        threshold_ratio 0.5
        sample_s 70e-6
        run_s 500e-6
        integrator_gm_s 50e-9
        leakage_a 2e-12
        bleed_a 4e-12
        canceller_pair_um2 20
        comparator_pair_um2 20
        amp_pair_um2 10
        stage_current_a 0.25e-6
        stage_gm_id 20
        stage_l 2
        trim_range_a 60e-9
        noise_factor 4.5
        offset_sigmas 4
        target_k 1.41
        loop_cap_f 2.5e-12
        reference_ohm 470e3
        threshold_ohm 1e6
        transistors_um2 5000
        canceller_pair_area_um2 400
    }

    # Search the chain's knobs
    #
    # Hold the loop at 25 us or faster, and ask the step to cross the
    # threshold within half the time to the sample.
    variable grid {
        gain_db {34 37 40}
        chain_pole_hz {5e3 7e3 10e3 14e3 20e3}
        loop_tau_s {10e-6 15e-6 20e-6 25e-6}
    }
    variable chain_poles 2
}

# Read the detector's measured figures
#
# Read the file as data, line by line, rather than run it, and refuse figures
# of another cell, because the file is written from a sign-off run and
# committed, and would otherwise outlive a change of the cell.
proc ::wurx::size::measured {path corners} {
    set text [::burlix::read_text $path " (bin/burlix report-signoff writes it from a sign-off run)"]
    set digest ""
    set figures {}
    set state before
    set number 0
    foreach line [split $text \n] {
        incr number
        set where "$path line $number"
        if {[regexp {^\s*(#.*)?$} $line]} continue
        if {$state eq "before" && [regexp {^set cell_digest (\S+)$} $line -> value]} {
            if {$digest ne ""} {
                error "burlix: $where sets cell_digest a second time"
            }
            if {![regexp {^[0-9a-f]{8}$} $value]} {
                error "burlix: $where gives the digest '$value', not eight hexadecimal digits"
            }
            set digest $value
        } elseif {$state eq "before" && $line eq "set detector_measured \{"} {
            set state inside
        } elseif {$state eq "inside" && [regexp {^\s+(\S+) \{step_na (\S+) steps_off (\S+)\}$} $line -> corner step off]} {
            if {[dict exists $figures $corner]} {
                error "burlix: $where gives the corner $corner a second time"
            }
            if {![::burlix::is_decimal $step] || $step <= 0} {
                error "burlix: $where gives the detbias step at $corner as '$step', not a positive number"
            }
            if {![::burlix::is_decimal $off] || $off < 0} {
                error "burlix: $where gives steps_off at $corner as '$off', not a number of zero or more"
            }
            dict set figures $corner [dict create step_na [expr {double($step)}] steps_off [expr {double($off)}]]
        } elseif {$state eq "inside" && $line eq "\}"} {
            set state after
        } else {
            error "burlix: $where reads '[string trim $line]', which is no line of measured figures"
        }
    }
    if {$digest eq ""} {
        error "burlix: $path sets no cell_digest"
    }
    if {$state ne "after"} {
        error "burlix: $path holds no closed detector_measured block"
    }

    # Match the cell and the corners
    set current [::wurx::digest wurx_detector]
    if {$digest ne $current} {
        error "burlix: $path holds figures of another wurx_detector (digest $digest, the cell's is $current), so sign-off and bin/burlix report-signoff must run again"
    }
    foreach corner $corners {
        if {![dict exists $figures $corner]} {
            error "burlix: $path holds no detbias step for the corner $corner"
        }
    }
    dict for {corner values} $figures {
        if {$corner ni $corners} {
            error "burlix: $path holds figures of a corner $corner that the limits do not name"
        }
    }
    return $figures
}

# Move a corner to another temperature
proc ::wurx::size::at_temperature {corner temp} {
    dict set corner temp $temp
    dict set corner name "[dict get $corner name]_$temp"
    return $corner
}

# Measure the cell at every corner and temperature
#
# Take the step at each corner from detbias on the extracted cell, and move
# it to the other temperatures in proportion to the rectified current that
# the noise bench measures on the schematic. Measure the points one process
# per core.
proc ::wurx::size::cell_points {design netlist measured folder} {
    variable temperatures
    variable plan
    set sizes $::wurx::detector::sizes
    set limits [dict get $design limits]
    set calls {}
    set keys {}
    foreach corner [::burlix::kit::corners $limits] {
        set name [dict get $corner name]
        foreach temp [lsort -unique -real [concat $temperatures [dict get $corner temp]]] {
            lappend calls [list ::wurx::size::cell_bench $limits $name $temp $netlist $folder/$name-$temp]
            lappend keys [list $name $temp]
        }
    }
    puts "burlix: size measures wurx_detector at [llength $calls] corners and temperatures"
    set benches {}
    foreach key $keys result [::burlix::parallel::map $calls $folder/calls] {
        dict set benches {*}$key $result
    }

    # Scale each corner's step
    set points {}
    foreach corner [::burlix::kit::corners $limits] {
        set name [dict get $corner name]
        set reference [dict get $benches $name [dict get $corner temp] rectified]
        set step [expr {1e-9 * [dict get $measured $name step_na]}]
        foreach temp $temperatures {
            set bench [dict get $benches $name $temp]
            set law [dict get $bench law]
            set noise [dict get $bench noise]
            set currents [dict merge [dict create detector [expr {[dict get $law detector]
                * (1 + 1 / [::wurx::detector::load_ratio $sizes]) + [dict get $law replica]}]] \
                [dict get $plan currents]]
            lappend points [dict create corner $name temp $temp currents $currents \
                step_v [expr {$step * [dict get $bench rectified] / $reference * [dict get $noise transresistance]}] \
                density [dict get $noise density] \
                noise_uv [expr {1e6 * [::wurx::detector::band_noise [dict get $noise density] 10 20e3]}] \
                transresistance [dict get $noise transresistance]]
        }
    }
    return $points
}

# Measure the cell at one corner and temperature
proc ::wurx::size::cell_bench {limits corner_name temp netlist folder} {
    set sizes $::wurx::detector::sizes
    set shifted [at_temperature [::burlix::kit::corner [::burlix::kit::corners $limits] $corner_name] $temp]
    set header [::burlix::kit::header $shifted]
    set text [::burlix::read_text $netlist]
    set law [dict get [::wurx::detector::bias_law $sizes [list $shifted] $folder/law] [dict get $shifted name]]
    set noise [::wurx::detector::cell_noise $header $text $sizes $law $folder/noise]
    set carried [::wurx::detector::cell_rectified $header $text $law \
        $::wurx::detector::carrier $::wurx::detector::points 3 10 $folder/step]
    return [dict create law $law noise [dict remove $noise contributions] rectified [dict get $carried rectified]]
}

# Measure the detector's own imbalance at a corner
#
# Feed the replica and the load from ideal sources, so that the budget
# holds the detector cell's own mismatch. The detector_imbalance row feeds
# the cell from wurx_bias and holds both cells' mismatch. Draw the samples
# one process per core.
proc ::wurx::size::imbalance {design netlist corner_name folder} {
    set calls {}
    for {set seed 1} {$seed <= $::wurx::detector::seeds} {incr seed} {
        lappend calls [list ::wurx::size::imbalance_sample [dict get $design limits] $corner_name $seed \
            $netlist $folder/seed-$seed]
    }
    puts "burlix: size draws [llength $calls] mismatch samples of wurx_detector at $corner_name"
    set values [::burlix::parallel::map $calls $folder/calls]
    return [::wurx::detector::imbalance_statistics $values]
}

proc ::wurx::size::imbalance_sample {limits corner_name seed netlist folder} {
    set corner [::burlix::kit::corner [::burlix::kit::corners $limits] $corner_name]
    set figures [::wurx::detector::cell_imbalance [::burlix::kit::mismatch_header $corner $seed] \
        [::burlix::read_text $netlist] $::wurx::detector::sizes [::wurx::detector::bias $corner_name] $folder]
    return [dict get $figures imbalance]
}

# Read a Pelgrom coefficient from the kit
proc ::wurx::size::coefficient {name} {
    set path [file join [::burlix::kit::models] sg13g2_moslv_mismatch.lib]
    set text [::burlix::read_text $path " (the kit's mismatch library)"]
    if {![regexp -line "^\\.param\\s+${name}\\s*=\\s*(\\S+)" $text -> value]} {
        error "burlix: $path sets no $name"
    }
    return [::burlix::measure::finite $name $value]
}

# Find a pair's offset
proc ::wurx::size::pair_sigma {device area} {
    return [expr {sqrt(2) * [coefficient sg13g2_lv_${device}_delvto_mm] / sqrt($area)}]
}

# Find the first stage's input noise
#
# Check that the tables reach the planned gm/ID at the stage's length, and
# count the load as noisy as the input device, both in weak inversion.
proc ::wurx::size::stage_noise {tables corner} {
    variable plan
    set path [::burlix::table::file_name $tables sg13_lv_nmos $corner]
    if {![file readable $path]} {
        error "burlix: the table $path is missing (make tables builds it)"
    }
    set table [::burlix::table::load $path]
    ::burlix::table::vgs_at_gmid $table [dict get $plan stage_l] 0.6 [dict get $plan stage_gm_id]
    set q 1.602176634e-19
    set current [dict get $plan stage_current_a]
    return [expr {sqrt(2 * 2 * $q / $current) / [dict get $plan stage_gm_id]}]
}

# Build the knobs for one grid point
proc ::wurx::size::knobs {gain pole tau offset_sigma stage} {
    variable plan
    variable chain_poles
    set knobs [dict create gain_db $gain chain_pole_hz $pole chain_poles $chain_poles loop_tau_s $tau \
        offset_sigma_v $offset_sigma chain_noise_v_per_rthz $stage]
    foreach key {threshold_ratio hysteresis_v sample_s run_s integrator_gm_s leakage_a bleed_a
            noise_factor offset_sigmas target_k} {
        dict set knobs $key [dict get $plan $key]
    }
    return $knobs
}

# Search the grid for the best worst spare
proc ::wurx::size::search {points offset_sigma stage} {
    variable grid
    variable plan
    set best ""
    foreach gain [dict get $grid gain_db] {
        foreach pole [dict get $grid chain_pole_hz] {
            foreach tau [dict get $grid loop_tau_s] {
                set knobs [knobs $gain $pole $tau $offset_sigma $stage]
                if {[catch {::wurx::budget::evaluate $points $knobs} results]} {
                    puts "burlix: size skips $gain dB, $pole Hz, $tau s: $results"
                    continue
                }
                set worst [worst $results]
                set late [expr {[latest $results] > [dict get $plan sample_s] / 2}]
                if {$late} continue
                if {$best eq "" || $worst > [dict get $best worst]} {
                    set best [dict create worst $worst knobs $knobs results $results]
                }
            }
        }
    }
    if {$best eq ""} {
        error "burlix: no chain in the grid brings the step across the threshold within half the time to the sample"
    }
    return $best
}

proc ::wurx::size::worst {results} {
    set worst ""
    foreach result $results {
        if {$worst eq "" || [dict get $result k] < $worst} { set worst [dict get $result k] }
    }
    return $worst
}

proc ::wurx::size::latest {results} {
    set latest 0
    foreach result $results {
        set latest [expr {max($latest, [dict get $result t_cross_s])}]
    }
    return $latest
}

# Find the noise the budget allows
#
# Scale each point's density until its spare falls to the target. A corner's
# limit is its noise at its own temperature times the least scale of its
# three temperatures, so that a cell below it keeps the target at all three.
proc ::wurx::size::noise_limits {points knobs corners} {
    set target [dict get $knobs target_k]
    set scales {}
    foreach point $points {
        set low 0.01
        set high 100.0
        for {set pass 0} {$pass < 60} {incr pass} {
            set scale [expr {sqrt($low * $high)}]
            set trial [dict replace $point density [lmap pair [dict get $point density] {
                list [lindex $pair 0] [expr {[lindex $pair 1] * $scale}]
            }]]
            set k [dict get [lindex [::wurx::budget::evaluate [list $trial] $knobs] 0] k]
            if {$k >= $target} { set low $scale } else { set high $scale }
        }
        dict lappend scales [dict get $point corner] $low
    }
    set limits {}
    foreach corner $corners {
        set name [dict get $corner name]
        set own ""
        foreach point $points {
            if {[dict get $point corner] eq $name && [dict get $point temp] == [dict get $corner temp]} {
                set own [dict get $point noise_uv]
            }
        }
        if {$own eq ""} {
            error "burlix: the budget has no point of $name at its own temperature"
        }
        dict set limits $name [expr {$own * [tcl::mathfunc::min {*}[dict get $scales $name]]}]
    }
    return $limits
}

# Read a corner's noise at its own temperature
proc ::wurx::size::own_noise {points corners name} {
    set temp [dict get [::burlix::kit::corner $corners $name] temp]
    foreach point $points {
        if {[dict get $point corner] eq $name && [dict get $point temp] == $temp} {
            return [dict get $point noise_uv]
        }
    }
    error "burlix: the budget has no point of $name at its own temperature"
}

# Write the budget document table
proc ::wurx::size::write_table {path results band} {
    ::burlix::write_text $path [::wurx::budget::table $results \
        ".. Generated by bin/burlix size, from the detector's measured figures and the chain plan. Noise $band."]
}

# Run the sizing
proc ::wurx::size::run {design options} {
    variable measured
    variable written
    variable plan
    variable imbalance_corners
    set netlist build/netlist/wurx_detector.spice
    ::burlix::design::fresh $netlist "make views rebuilds the schematic netlist"
    set corners [::burlix::kit::corners [dict get $design limits]]
    set names [lmap corner $corners {dict get $corner name}]
    foreach name $names { stage_noise build/tables $name }
    set figures [measured $measured $names]

    # Measure the cell
    set folder build/runs/size
    set points [cell_points $design $netlist $figures $folder]
    set stage [stage_noise build/tables tt]
    set offset_sigma [expr {hypot([pair_sigma nmos [dict get $plan canceller_pair_um2]],
        [pair_sigma pmos [dict get $plan comparator_pair_um2]])}]

    # Search the chain
    set best [search $points $offset_sigma $stage]
    set knobs [dict get $best knobs]
    set results [dict get $best results]
    set verdict [::wurx::budget::judge $results [dict get $knobs target_k]]

    # Report the budget
    set band [format "from the loop's high-pass at %.2f kHz (first order, estimated from its time constant until the canceller exists) to the chain's %d poles at %.1f kHz" \
        [expr {1e-3 * [dict get [lindex $results 0] fl_hz]}] [dict get $knobs chain_poles] \
        [expr {1e-3 * [dict get $knobs chain_pole_hz]}]]
    write_table build/doc/budget.rst $results $band
    foreach result $results {
        puts [format "burlix: %-8s %4g degC  S %6.1f mV  Vth %5.1f mV  E %5.1f mV  k1 %.2f  k2 %.2f  spare %s dB" \
            [dict get $result corner] [dict get $result temp] [expr {1e3 * [dict get $result S_v]}] \
            [expr {1e3 * [dict get $result Vth_v]}] [expr {1e3 * [dict get $result E_v]}] \
            [dict get $result k1] [dict get $result k2] \
            [expr {[dict get $result spare_db] eq "" ? "none" : [format %.1f [dict get $result spare_db]]}]]
    }
    puts [format "burlix: chain of %g dB, %d poles at %g Hz, loop time constant %g s" \
        [dict get $knobs gain_db] [dict get $knobs chain_poles] [dict get $knobs chain_pole_hz] \
        [dict get $knobs loop_tau_s]]

    # Refuse a budget that can't close
    #
    # Judge the budget before the imbalance is measured, so that a refusal
    # costs no mismatch samples.
    if {[llength [dict get $verdict refused]]} {
        foreach risk [dict get $verdict risks] { puts "burlix: risk: $risk" }
        error "burlix: the budget does not close:\n  [join [dict get $verdict refused] "\n  "]"
    }

    # Measure the detector's own imbalance
    set imbalances {}
    foreach name $imbalance_corners {
        dict set imbalances $name [imbalance $design $netlist $name $folder/imbalance-$name]
    }

    # Find the trim range and the row limits
    #
    # Take the corner that needs the most trim, and the least sigma that the
    # planned range allows beside each corner's mean.
    set transresistance [dict get [lindex $points 0] transresistance]
    set chain_offset [pair_sigma nmos [dict get $plan amp_pair_um2]]
    set chain_current [expr {$chain_offset / $transresistance}]
    set sigmas [dict get $plan offset_sigmas]
    set range [dict get $plan trim_range_a]
    set trim ""
    set imbalance_limit ""
    dict for {name statistics} $imbalances {
        set need [::wurx::budget::trim_range [dict get $statistics sigma] [dict get $statistics mean] \
            $chain_offset $transresistance $sigmas]
        if {$trim eq "" || $need > $trim} {
            set trim $need
            set trim_corner $name
        }
        set allowed [expr {sqrt(max(0, (($range - abs([dict get $statistics mean])) / $sigmas) ** 2
            - $chain_current ** 2))}]
        if {$imbalance_limit eq "" || $allowed < $imbalance_limit} { set imbalance_limit $allowed }
    }
    set noise_limits [noise_limits $points $knobs $corners]

    # Estimate the area
    set sizes $::wurx::detector::sizes
    set ohms_per_segment [expr {260.0 * [dict get $sizes segment_l] / [dict get $sizes resistor_w]}]
    set area [::wurx::budget::area [dict create \
        loop_capacitor [dict create kind cap value [dict get $plan loop_cap_f]] \
        bypass_capacitor [dict create kind fixed value [expr {[dict get $sizes caps] * [dict get $sizes cap_w] * [dict get $sizes cap_l]}]] \
        replica_capacitor [dict create kind fixed value [expr {[dict get $sizes replica_caps] * [dict get $sizes cap_w] * [dict get $sizes cap_l]}]] \
        reference_resistor [dict create kind rppd value [dict get $plan reference_ohm]] \
        gate_feed [dict create kind rppd value [expr {[dict get $sizes feed_segments] * $ohms_per_segment}]] \
        transimpedance [dict create kind rppd value [expr {[dict get $sizes rt_segments] * $ohms_per_segment}]] \
        threshold_resistor [dict create kind rppd value [dict get $plan threshold_ohm]] \
        transistors [dict create kind fixed value [dict get $plan transistors_um2]] \
        canceller_pair [dict create kind fixed value [dict get $plan canceller_pair_area_um2]]]]

    dict for {name statistics} $imbalances {
        puts [format "burlix: detector imbalance at %s: mean %.1f nA, sigma %.1f nA over %d seeds" $name \
            [expr {1e9 * [dict get $statistics mean]}] [expr {1e9 * [dict get $statistics sigma]}] \
            [dict get $statistics samples]]
    }
    puts [format "burlix: trim range %.1f nA (4 sigma and the mean) at %s, planned %.0f nA" \
        [expr {1e9 * $trim}] $trim_corner [expr {1e9 * $range}]]
    dict for {name limit} $noise_limits {
        puts [format "burlix: detector noise at %s: %.1f uV now, %.1f uV allowed" $name \
            [own_noise $points $corners $name] $limit]
    }
    puts [format "burlix: imbalance limit %.1f nA sigma" [expr {1e9 * $imbalance_limit}]]
    puts [format "burlix: area estimate %.0f um²" [dict get $area total_um2]]
    foreach risk [dict get $verdict risks] { puts "burlix: risk: $risk" }

    # Refuse a trim beyond the planned range
    if {$trim > $range} {
        error [format "burlix: the imbalance needs %.1f nA of trim at %s, beyond the planned %.0f nA" \
            [expr {1e9 * $trim}] $trim_corner [expr {1e9 * $range}]]
    }

    # Size the bias cell
    set bias [::wurx::bias::size_cell $design $points $results $plan $folder/bias]
    ::wurx::bias::write_table build/doc/bias_size.rst $bias
    keep $::wurx::bias::written build/size/bias_choice.tcl [::wurx::bias::size_text $bias]

    # Write the chain's sizes
    set lines [list "# wurx chain size" "#" \
        "# Generated by bin/burlix size from the detector's measured figures and the" \
        "# chain plan. Run make size to renew it, rather than editing it." "" \
        "namespace eval ::wurx::chain \{" "    variable sizes \{"]
    foreach key {gain_db chain_pole_hz chain_poles loop_tau_s threshold_ratio} {
        lappend lines "        $key [dict get $knobs $key]"
    }
    lappend lines [format "        trim_range_a %.4g" [dict get $plan trim_range_a]] \
        "        noise_limit_uv \{[join [dict values [dict map {name limit} $noise_limits {format "%s %.1f" $name $limit}]]]\}" \
        [format "        imbalance_limit_na %.1f" [expr {1e9 * $imbalance_limit}]] \
        [format "        area_estimate_um2 %.0f" [dict get $area total_um2]] "    \}" "\}"

    keep $written build/size/chain_size.tcl "[join $lines \n]\n"
    puts "burlix: wrote build/doc/budget.rst and build/doc/bias_size.rst"
}

# Write a generated design file
#
# Leave an unchanged file alone, because a newer design file makes every
# built view stale.
proc ::wurx::size::keep {path copy text} {
    ::burlix::write_text $copy $text
    if {[file readable $path] && [::burlix::read_text $path] eq $text} {
        puts "burlix: $path is unchanged"
    } else {
        ::burlix::write_text $path $text
        puts "burlix: wrote $path"
    }
}
