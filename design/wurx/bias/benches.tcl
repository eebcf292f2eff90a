# wurx_bias benches

namespace eval ::wurx::bias {
    # Draw the same seeds as sign-off
    variable seeds 40

    # Set one sweep step of gate voltage
    variable step 0.005

    # Name what the sign-off figures depend on
    #
    # The benches load the bias cell with the detector cell's schematic and
    # judge the outputs against the detector's bias law.
    variable signoff_inputs {build/netlist/wurx_bias.spice build/netlist/wurx_detector.spice
        build/design/detector_bias.tcl layout/wurx_bias.tcl layout/magic.tcl}
    variable bench_settings {outputs targets window_limit run_end final_span step seeds}

    # Run the start-up bench past the timer's settling
    variable run_end 400e-6
    variable final_span 20e-6

    # Try the start-up ramp's integration in this order
    #
    # Each gives a label, the simulator's options, the print step and the
    # step limit. The trapezoidal rule rang on iload at ff_hot and -40 degC
    # on the extracted cell, 2.4 % from one point to the next to the end of
    # the run.
    variable ramp_attempts {
        {"gear rule, 0.2 us step limit" {method=gear reltol=1e-4 abstol=1e-14 vntol=1e-7} 0.1u 0.2u}
        {"gear rule, 0.1 us step limit" {method=gear reltol=1e-4 abstol=1e-14 vntol=1e-7} 0.05u 0.1u}
        {"first-order gear rule, 0.1 us step limit" {method=gear maxord=1 reltol=1e-4 abstol=1e-14 vntol=1e-7} 0.05u 0.1u}
    }
}

# Read a header's temperature
proc ::wurx::bias::temperature {header} {
    if {![regexp -line {^\.temp\s+(\S+)\s*$} $header -> temp]} {
        error "burlix: the model header sets no temperature"
    }
    return [::burlix::measure::finite "the header's temperature" $temp]
}

# Find the bias law at a corner and temperature
#
# Read it from the bias file at the corner's own temperature, which make
# views writes, and find it again elsewhere.
proc ::wurx::bias::law_at {design corner_name temp folder} {
    set corner [::burlix::kit::corner [::burlix::kit::corners [dict get $design limits]] $corner_name]
    if {$temp == [dict get $corner temp]} {
        return [::wurx::detector::bias $corner_name]
    }
    set shifted [::wurx::size::at_temperature $corner $temp]
    return [dict get [::wurx::detector::bias_law $::wurx::detector::sizes [list $shifted] $folder] \
        [dict get $shifted name]]
}

# Hold a node voltage
#
# Ramp it with the supply when the supply ramps, because a node held at its
# full voltage while the supply is still low drove the outputs backwards and
# the time step collapsed at ss_cold.
proc ::wurx::bias::held {voltage ramp} {
    return [expr {$ramp ? "pwl(0 0 10u $voltage)" : $voltage}]
}

# Load the outputs
#
# Feed the detector cell's schematic from irep, iload and acq, with 20 pF at
# rf, and hold every other output at a typical node voltage through a
# source. The bias cell has a supply of its own, so that its current is read
# apart from the detector's. A zero-volt source in each output reads its
# current, positive in the direction that the block draws it.
proc ::wurx::bias::load_lines {netlist detector supply {ramp 0}} {
    variable outputs
    set nets {vdd vdd_bias vss 0 acq acq}
    set lines [list "vsupply vdd 0 $supply" "vsupply_bias vdd_bias 0 $supply" "vreference vref 0 [held 0.6 $ramp]" \
        "vsource source 0 0" "ccouple source rf 20p"]
    dict for {name kind} $outputs {
        dict set nets $name ${name}_port
        if {$name eq "irep"} {
            lappend lines "vsense_$name ${name}_port $name 0"
        } elseif {$name eq "iload"} {
            lappend lines "vsense_$name $name ${name}_port 0"
        } else {
            lappend lines "vsense_$name held_$name ${name}_port 0" \
                "vheld_$name held_$name 0 [held [typical_node $name] $ramp]"
        }
    }
    lappend lines [instance x1 $netlist $nets] \
        [::wurx::detector::instance xd $detector {vdd vdd vss 0 rf rf vref vref irep irep iload iload vd vd acq acq}]
    return $lines
}

# Solve the output currents near the running state
#
# The start-up bench proves that the cell leaves rest, so the operating
# point begins where it runs. Go straight to gmin stepping, because on the
# extracted cell the plain Newton iteration from that point never converged
# and cost a sixth of the run.
proc ::wurx::bias::settled_point {header netlist detector folder {supply "{vdd}"}} {
    set lines [load_lines $netlist $detector $supply]
    lappend lines [running_state x1] \
        ".options reltol=1e-6 abstol=1e-14 vntol=1e-9 noopiter" .control op
    return [solve_outputs $header $netlist $detector $lines $folder]
}

# Start an instance near its running state
#
# The inner nets are labelled in the layout, so that the same line serves
# the extracted cell.
proc ::wurx::bias::running_state {instance} {
    set nodes {}
    foreach {net voltage} {pg 0.7 gs 0.9 ga 0.3 su 0 tc 1.2 gn 0.4} {
        lappend nodes "v($instance.$net)=$voltage"
    }
    return ".nodeset [join $nodes]"
}

# Hold an output at a typical node voltage
#
# The threshold current runs into its resistor near 0.55 V, and the chain's
# and canceller's tails sit near 0.3 V.
proc ::wurx::bias::typical_node {name} {
    return [expr {$name eq "ith" ? 0.55 : 0.3}]
}

# Read the output currents
#
# Print each current under a name of its own, because the initial transient
# solution lists the nodes, and a node is named like its port.
proc ::wurx::bias::solve_outputs {header netlist detector lines folder} {
    variable outputs
    set figures {}
    dict for {name kind} $outputs {
        lappend lines "let current_$name = i(vsense_$name)" "echo current_$name = \$&current_$name"
        lappend figures current_$name
    }
    lappend lines "let supply_current = -i(vsupply_bias)" "echo supply_current = \$&supply_current" \
        "let replica_gate = v(irep)" "echo replica_gate = \$&replica_gate" .endc
    lappend figures supply_current replica_gate
    set deck [::burlix::ngspice::deck "wurx_bias operating point" $header [list $netlist $detector [join $lines \n]]]
    set found [::burlix::ngspice::run $folder $deck $figures]

    # Name the currents by their ports
    set result [dict create supply [dict get $found supply_current] vreplica [dict get $found replica_gate]]
    dict for {name kind} $outputs {
        dict set result $name [dict get $found current_$name]
    }
    return $result
}

# Find the replica's error in sweep steps
proc ::wurx::bias::replica_steps {vreplica law} {
    variable step
    set vgs [::burlix::measure::finite "the law's gate voltage" [dict get $law vgs]]
    return [expr {([::burlix::measure::finite "the replica's gate voltage" $vreplica] - $vgs) / $step}]
}

# Find an output's nominal current
#
# The detector's outputs and the threshold follow the bias law, so their
# nominal at another corner and temperature is the typical one times the
# law's replica current there. The chain's outputs are the plan's currents.
proc ::wurx::bias::nominal {name law typical} {
    variable targets
    if {$name eq "irep"} {
        return [dict get $law replica]
    } elseif {$name eq "iload"} {
        return [dict get $law load]
    } elseif {$name eq "ith"} {
        return [expr {[dict get $targets ith] * [dict get $law replica] / [dict get $typical replica]}]
    }
    return [dict get $targets $name]
}

# Run the currents bench
#
# Count the threshold current in the cell's own supply current, and leave out
# irep, which the detector's budget holds. Solve an operating point near the
# running state, because its rows are printed ones and a settling transient
# at every corner and temperature cost ten minutes of CI.
proc ::wurx::bias::currents {design corner header netlist detector folder} {
    variable outputs
    set temp [temperature $header]
    set law [law_at $design $corner $temp $folder/law]
    set typical [::wurx::detector::bias tt]
    set found [settled_point $header $netlist $detector $folder/op]
    set figures [dict create]
    dict for {name kind} $outputs {
        set current [::burlix::measure::finite "the $name current" [dict get $found $name]]
        dict set figures ${name}_na [expr {1e9 * $current}]
        dict set figures ${name}_error_pct [expr {100 * ($current / [nominal $name $law $typical] - 1)}]
    }
    dict set figures supply_ua [expr {1e6 * [own_supply $found]}]
    dict set figures replica_steps [replica_steps [dict get $found vreplica] $law]
    return $figures
}

# Find the cell's own supply current
#
# Count the threshold current, which the bias cell's budget holds, and leave
# out irep, which flows from the cell's supply into the detector's replica
# and which the detector's budget holds.
proc ::wurx::bias::own_supply {found} {
    foreach name {supply irep ith} {
        if {![dict exists $found $name]} {
            error "burlix: the run gave no $name current"
        }
        set $name [::burlix::measure::finite "the $name current" [dict get $found $name]]
    }
    return [expr {$supply - $irep + $ith}]
}

# Run the supply bench
#
# Solve the cell's operating point at 1.0, 1.2 and 1.3 V and print the
# largest change of an output from its value at 1.2 V. A settling transient
# of 200 us read the outputs inside the timer's dip after the window, 0.2
# points of change below the steady state at 1.0 V, and cost 213 s of CPU
# on the extracted cell against 26 s.
proc ::wurx::bias::line {design corner header netlist detector folder} {
    set nominal [settled_point $header $netlist $detector $folder/op-1v2 1.2]
    set figures {}
    foreach supply {1.0 1.3} {
        set moved [settled_point $header $netlist $detector $folder/op-[string map {. v} $supply] $supply]
        dict set figures line_[string map {. v} $supply]_pct [line_change $nominal $moved]
    }
    return $figures
}

# Find the largest change of an output current
proc ::wurx::bias::line_change {nominal moved} {
    variable outputs
    set change 0.0
    dict for {name kind} $outputs {
        foreach run [list $nominal $moved] {
            if {![dict exists $run $name]} {
                error "burlix: a supply run gave no $name current"
            }
        }
        set ratio [::burlix::measure::ratio "the $name current" [dict get $moved $name] [dict get $nominal $name]]
        set change [expr {max($change, abs(100 * ($ratio - 1)))}]
    }
    return $change
}

# Ramp the supply and record the outputs
#
# Run to 400 us, because CT nears the supply about a hundred microseconds
# after the window, MPT then leaves saturation and every output dips again
# before it settles. Add no capacitance to any node. Where the time step
# collapses, run again with a smaller step limit and then with the
# first-order gear rule, which change no node of the circuit.
proc ::wurx::bias::ramp {header netlist detector folder {attempts ""}} {
    variable run_end
    variable ramp_attempts
    if {$attempts eq ""} { set attempts $ramp_attempts }
    return [transient $header $netlist $detector $folder $run_end $attempts]
}

# Ramp a sizing trial
#
# The timer's sizing keeps the ramp by which the committed CT was sized. It
# gives every node 10 fF and stops 30 us after the window's limit. On the
# schematic at tt the 10 fF lengthen the window from 83.9 to 91.7 us, about
# as much as the layout's own capacitance does on the extracted cell, whose
# window is 92.1 us without added capacitance.
proc ::wurx::bias::trial_ramp {header netlist detector folder} {
    variable window_limit
    set options {reltol=1e-4 abstol=1e-14 vntol=1e-7 method=gear cshunt=1e-14}
    return [transient $header $netlist $detector $folder [expr {$window_limit + 30e-6}] [list \
        [list "second-order gear rule with 10 fF on every node" $options 0.1u 0.5u] \
        [list "first-order gear rule with 10 fF on every node" "$options maxord=1" 0.1u 0.5u]]]
}

# Run a supply ramp
#
# Try each attempt in turn, a label, the simulator's options, the print
# step and the step limit, and go on to the next only where the time step
# collapsed.
proc ::wurx::bias::transient {header netlist detector folder stop attempts} {
    variable outputs
    set lines [load_lines $netlist $detector "pwl(0 0 10u {vdd})" 1]
    set columns {}
    dict for {name kind} $outputs {
        lappend columns i(vsense_$name)
    }
    lappend columns v(acq) v(rf) v(vdd)
    set message ""
    foreach attempt $attempts {
        lassign $attempt label options step limit
        puts "burlix: the ramp runs with the $label"
        set control [list ".options $options" .control "tran $step $stop 0 $limit" \
            "wrdata ramp.txt [join $columns]" "echo ramped = 1" .endc]
        set deck [::burlix::ngspice::deck "wurx_bias start-up, $label" $header \
            [list $netlist $detector [join [concat $lines $control] \n]]]
        if {![catch {::burlix::ngspice::run $folder $deck {ramped}} message]} {
            return [read_ramp [file join $folder ramp.txt]]
        }
        if {![string match "*Timestep too small*" $message]} {
            error $message
        }
    }
    error "burlix: the time step collapsed in every attempt at the ramp: $message"
}

# Read the ramp's columns
proc ::wurx::bias::read_ramp {path} {
    variable outputs
    set names [concat [dict keys $outputs] acq gate supply]
    set rows [::burlix::ngspice::read_wrdata $path [expr {2 * [llength $names]}]]
    if {[llength $rows] < 10} {
        error "burlix: $path holds [llength $rows] points, too few for a start-up"
    }
    return [list $names $rows]
}

# Find the window's end
proc ::wurx::bias::window_end {names rows} {
    set acq [expr {2 * [lsearch -exact $names acq] + 1}]
    set supply [expr {2 * [lsearch -exact $names supply] + 1}]
    set level [expr {0.5 * [lindex $rows end $supply]}]
    set high 0
    foreach row $rows {
        if {[lindex $row $acq] > $level && [lindex $row 0] > 10e-6} { set high 1 }
        if {$high && [lindex $row $acq] < $level} {
            return [lindex $row 0]
        }
    }
    if {!$high} {
        error "burlix: acq was never high once the supply was up, so no acquisition window opened"
    }
    error "burlix: acq was still high when the run ended, so the window did not close"
}

# Find the reference's start
#
# Take the time from which irep stays at or above half its final current
# until the window ends, because the start-up circuit's kick carries irep
# past half its final current for a few microseconds at some corners, up to
# twice it at ss_cold and -40 degC, before the core has started.
proc ::wurx::bias::reference_time {names rows final window} {
    set replica [expr {2 * [lsearch -exact $names irep] + 1}]
    set reference ""
    foreach row $rows {
        if {[lindex $row 0] >= $window} break
        if {abs([lindex $row $replica]) < 0.5 * abs($final)} {
            set reference ""
        } elseif {$reference eq ""} {
            set reference [lindex $row 0]
        }
    }
    if {$reference eq ""} {
        error "burlix: irep was below half its final current when the window ended"
    }
    return $reference
}

# Find the start-up figures
#
# Each output's final current is its mean over the run's last 20 us, and it
# has started once it stays within 1 % of that to the end of the run. The
# window ends where acq falls through half the supply. The gate's settling
# time constant comes from the time its error against its final value takes
# to fall from 20 mV to 2 mV within the window, because the first part
# follows the reference as it starts.
proc ::wurx::bias::startup_figures {names rows} {
    variable final_span
    set end [lindex $rows end 0]
    set tail {}
    foreach row $rows {
        if {[lindex $row 0] >= $end - $final_span} { lappend tail $row }
    }
    if {[llength $tail] < 5} {
        error "burlix: the run's last [format %.0f [expr {1e6 * $final_span}]] us hold [llength $tail] points, too few for a final value"
    }
    set finals {}
    foreach name [concat [lrange $names 0 end-3] gate] {
        set column [expr {2 * [lsearch -exact $names $name] + 1}]
        set sum 0.0
        foreach row $tail { set sum [expr {$sum + [lindex $row $column]}] }
        dict set finals $name [expr {$sum / [llength $tail]}]
    }
    set window [window_end $names $rows]
    set reference [reference_time $names $rows [dict get $finals irep] $window]

    # Find each output's settling time
    set started 0.0
    foreach name [lrange $names 0 end-3] {
        set column [expr {2 * [lsearch -exact $names $name] + 1}]
        set final [dict get $finals $name]
        if {abs($final) < 1e-12} {
            error "burlix: the $name current is [format %.3g $final] A at the end of the run, so the cell never started"
        }
        set settled ""
        foreach row $rows {
            if {abs([lindex $row $column] - $final) > 0.01 * abs($final)} {
                set settled ""
            } elseif {$settled eq ""} {
                set settled [lindex $row 0]
            }
        }
        if {$settled eq "" || $settled > $end - $final_span} {
            error "burlix: the $name current was still outside 1 % of its final value in the run's last [format %.0f [expr {1e6 * $final_span}]] us"
        }
        set started [expr {max($started, $settled)}]
    }

    # Fit the gate's settling time constant
    #
    # Interpolate each crossing between the points on either side, because
    # the 0.2 us step limit would otherwise move the fit by up to 3 %.
    set rf [expr {2 * [lsearch -exact $names gate] + 1}]
    set target [dict get $finals gate]
    set early ""
    set late ""
    set before ""
    foreach row $rows {
        set time [lindex $row 0]
        if {$time > $window || $time < $reference} continue
        set error [expr {abs([lindex $row $rf] - $target)}]
        if {$error > 20e-3} {
            set early ""
            set late ""
        } elseif {$early eq ""} {
            set early [crossing $before [list $time $error] 20e-3]
        }
        if {$early ne "" && $late eq "" && $error <= 2e-3} {
            set late [crossing $before [list $time $error] 2e-3]
        }
        set before [list $time $error]
    }
    if {$early eq "" || $late eq ""} {
        error "burlix: the gate did not settle from 20 mV to 2 mV of its final value within the window"
    }
    set tau [expr {($late - $early) / log(10.0)}]
    set residual ""
    foreach row $rows {
        if {[lindex $row 0] <= $window} { set residual [expr {abs([lindex $row $rf] - $target)}] }
    }
    return [dict create startup_us [expr {1e6 * $started}] window_us [expr {1e6 * $window}] \
        reference_us [expr {1e6 * $reference}] gate_tau_us [expr {1e6 * $tau}] \
        gate_taus [expr {($window - $reference) / $tau}] gate_error_uv [expr {1e6 * $residual}]]
}

# Interpolate a falling error's crossing
#
# Give the later point's time where there is no earlier point or the error
# did not fall through the level between the two.
proc ::wurx::bias::crossing {before after level} {
    lassign $after time error
    if {$before eq ""} { return $time }
    lassign $before earlier above
    if {$above <= $level || $above <= $error} { return $time }
    return [expr {$earlier + ($time - $earlier) * ($above - $level) / ($above - $error)}]
}

# Run the start-up bench
proc ::wurx::bias::startup {design corner header netlist detector folder} {
    lassign [ramp $header $netlist $detector $folder/ramp] names rows
    return [startup_figures $names $rows]
}

# Run one mismatch sample
#
# Print the sample's currents and its replica's error, so that their spread
# is the sample's mismatch. Solve an operating point started near the
# running state, because the bench runs at tt only, where it converges, and
# a settling transient would make the 40 samples cost most of CI's time.
proc ::wurx::bias::mismatch {design corner header netlist detector folder} {
    variable outputs
    set sample [settled_point $header $netlist $detector $folder/sample]
    set figures {}
    dict for {name kind} $outputs {
        dict set figures ${name}_na [expr {1e9 * [::burlix::measure::finite "the $name sample" [dict get $sample $name]]}]
    }
    set law [law_at $design $corner [temperature $header] $folder/law]
    dict set figures replica_steps [replica_steps [dict get $sample vreplica] $law]
    return $figures
}

# Summarise the mismatch samples
proc ::wurx::bias::sample_statistics {samples} {
    if {[llength $samples] < 2} {
        error "burlix: [llength $samples] mismatch samples give no spread"
    }
    set statistics {}
    foreach figure [dict keys [lindex $samples 0]] {
        set values [lmap sample $samples {::burlix::measure::finite $figure [dict get $sample $figure]}]
        set mean [expr {[tcl::mathop::+ {*}$values] / double([llength $values])}]
        set sum 0.0
        foreach value $values { set sum [expr {$sum + ($value - $mean) ** 2}] }
        dict set statistics ${figure}_mean $mean
        dict set statistics ${figure}_sigma [expr {sqrt($sum / ([llength $values] - 1))}]
    }
    return $statistics
}

# Run a bench of the cell
proc ::wurx::bias::run_bench {name design options} {
    lassign [::burlix::command::cell_bench $design $options wurx_bias bias$name] corner header netlist folder
    set detector [::wurx::schematic wurx_detector]
    ::wurx::announce wurx_bias $name $corner
    ::wurx::detector::print [$name $design $corner $header $netlist $detector $folder]
}

# Run the mismatch bench
#
# Under sign-off each sample is its own run. On the plain path, draw the
# fixed seeds in turn and print their statistics.
proc ::wurx::bias::run_mismatch {design options} {
    variable seeds
    lassign [::burlix::command::cell_bench $design $options wurx_bias biasmismatch] corner header netlist folder
    set detector [::wurx::schematic wurx_detector]
    ::wurx::announce wurx_bias mismatch $corner
    if {[info exists ::env(SIGNOFF_CORNER)]} {
        ::wurx::detector::print [mismatch $design $corner $header $netlist $detector $folder]
        return
    }
    set limits [::burlix::kit::corner [::burlix::kit::corners [dict get $design limits]] $corner]
    puts "burlix: seeds 1 to $seeds"
    set samples {}
    for {set seed 1} {$seed <= $seeds} {incr seed} {
        puts "burlix: seed $seed"
        lappend samples [mismatch $design $corner [::burlix::kit::mismatch_header $limits $seed] $netlist \
            $detector $folder/seed-$seed]
    }
    ::wurx::detector::print [sample_statistics $samples]
}

# Write the sign-off tables
#
# Read each run's printed figures from the bench logs of the last sign-off
# run, one row per corner and temperature as sign-off names its folders.
proc ::wurx::bias::report_signoff {design runs folder} {
    set points {}
    foreach corner [::burlix::kit::corners [dict get $design limits]] {
        foreach temp $::wurx::size::temperatures {
            lappend points [dict get $corner name]_temp_$temp
        }
    }
    lassign [::wurx::signoff_logs $runs wurx_bias biasstart $points {startup_us window_us gate_tau_us gate_taus gate_error_uv}] - starts
    lassign [::wurx::signoff_logs $runs wurx_bias biascur $points {replica_steps supply_ua irep_na iload_na ith_na}] - currents
    set rows {}
    foreach point $points {
        set start [dict get $starts $point]
        set found [dict get $currents $point]
        lappend rows [list $point [format "%.1f us" [dict get $start startup_us]] \
            [format "%.1f us" [dict get $start window_us]] [format "%.2f us" [dict get $start gate_tau_us]] \
            [format %.1f [dict get $start gate_taus]] [format "%.0f uV" [dict get $start gate_error_uv]] \
            [format %+.2f [dict get $found replica_steps]] \
            [format "%.1f nA" [dict get $found irep_na]] [format "%.1f nA" [dict get $found iload_na]] \
            [format "%.1f nA" [dict get $found ith_na]] [format "%.3f uA" [dict get $found supply_ua]]]
    }
    set path [file join $folder bias_signoff.rst]
    ::burlix::write_text $path [::wurx::detector::table \
        "bin/burlix report-signoff, from the biasstart and biascur logs of signoff run signoff/wurx.toml on the extracted cell" \
        {Run {Start-up} Window {Gate settling time constant} {Window in time constants} {Gate error at the window's end} \
            {Replica error in steps} \
            Replica Load Threshold {Cell supply}} $rows]
    puts "burlix: wrote $path"
}
