# wurx_bias sizes, cell and benches

namespace eval ::wurx::bias {
    # Name the outputs
    #
    # Each output is a current that the block it feeds mirrors or uses as it
    # is. A source comes from the PMOS mirror and flows out of the port, a
    # sink comes from the NMOS mirror and flows into it.
    variable outputs {irep source iload sink ith sink iamp1 sink iamp2 sink icomp sink icanc sink}

    # Set the mirrors' mismatch target
    variable mirror_sigma 0.01

    # Set the start-up timer's window
    #
    # Aim between the longest ten gate time constants, with the feed bypassed
    # and 20 pF at rf, and the 150 us limit.
    variable window_limit 150e-6
    variable timer_side 30

    # Start the timer's sizing from one place
    #
    # The trim runs before the timer is sized and reads the currents 200 us
    # after the ramp, when the mirrors have not quite settled, so a trim from
    # the last sizing's timer moved the replica by 1.3 % and the sizing did
    # not give the same file twice.
    variable timer_start {timer_stack 16 timer_cap_w 29.0 timer_cap_l 29.0}

    # Draw the same seeds as sign-off
    variable seeds 40

    # Set one sweep step of gate voltage
    variable step 0.005

    variable written design/wurx/bias_size.tcl

    # Settle the operating points past the window, because the timer's first
    # inverter draws current while its input crosses the threshold
    variable settle 200e-6

    # Name what the sign-off figures depend on
    #
    # The benches load the bias cell with the detector cell's schematic and
    # judge the outputs against the detector's bias law.
    variable signoff_inputs {build/netlist/wurx_bias.spice build/netlist/wurx_detector.spice
        build/design/detector_bias.tcl layout/wurx_bias.tcl layout/magic.tcl}
    variable bench_settings {outputs targets settle window_limit step seeds}
}

# Read the sizes that bin/burlix size chose
source [file join [file dirname [info script]] bias_size.tcl]

# Size the fixed parts of the cell
#
# Draw the self-cascode of the narrowest fingers, so that it runs near the
# detector's inversion level at about a hundred nanoamps. The law study
# chooses the pair and the self-cascode's lengths.
namespace eval ::wurx::bias {
    variable sizes [dict merge [dict create \
        cascode_w 0.15 \
        cascode_l 10 \
        mirror_w 1.0 \
        mirror_l 10 \
        pull_w 0.15 \
        pull_l 10 \
        pull_stack 24 \
        sense_w 0.15 \
        sense_l 10 \
        kick_w 0.15 \
        kick_l 2 \
        timer_w 0.5 \
        timer_l 10 \
        inverter_n_w 0.15 \
        inverter_p_w 0.5 \
        inverter_l 5 \
        buffer_n_w 0.3 \
        buffer_p_w 0.6 \
        buffer_l 0.5] $choice]

    variable kinds {
        pair_w length pair_l length pair_fingers count pair_stack count cascode_w length cascode_l length
        cascode_top count cascode_bottom count mirror_w length mirror_l length pmos_stack count
        nmos_stack count feed_w length sink_w length
        irep_w length iload_w length ith_w length iamp1_w length iamp2_w length icomp_w length icanc_w length
        pull_w length pull_l length pull_stack count sense_w length sense_l length kick_w length kick_l length
        timer_w length timer_l length timer_stack count timer_cap_w length timer_cap_l length
        inverter_n_w length inverter_p_w length inverter_l length buffer_n_w length buffer_p_w length
        buffer_l length
    }
}

# Split a mirror device into fingers
#
# Keep every finger near the unit width, so that the output tracks the
# diode's narrow-width effects.
proc ::wurx::bias::fingers {sizes width} {
    set unit [dict get $sizes mirror_w]
    set count [expr {max(1, round($width / $unit))}]
    return [list [expr {round(200.0 * $width / $count) / 200.0}] $count]
}

# Build a mirror output
proc ::wurx::bias::mirror {name kind drain gate rail sizes width stack} {
    lassign [fingers $sizes $width] finger count
    return [::wurx::detector::stack $name $kind $drain $gate $rail $rail $finger \
        [dict get $sizes mirror_l] $count $stack]
}

# Build the cell
#
# Take every current from a self-cascode reference whose current is set by
# the inversion level of its devices rather than by a resistor, because the
# detector's bias law follows the same device physics. MS1 and MS2 share one
# gate, and the PTAT voltage of the weak-inversion pair MA and MB across MS1
# sets their inversion level.
proc ::wurx::bias::cell {sizes} {
    variable outputs
    dict with sizes {}
    set ports {vdd inout vss inout}
    dict for {name kind} $outputs {
        lappend ports $name [expr {$kind eq "source" ? "out" : "in"}]
    }
    lappend ports acq out

    # Build the reference core
    set devices [concat [::wurx::detector::stack MA nmos ga ga vss vss $pair_w $pair_l 1 $pair_stack] \
        [::wurx::detector::stack MB nmos pg ga x vss $pair_w $pair_l $pair_fingers $pair_stack]]
    lappend devices {*}[::wurx::detector::stack MS2 nmos gs gs x vss $cascode_w $cascode_l 1 $cascode_top] \
        {*}[::wurx::detector::stack MS1 nmos x gs vss vss $cascode_w $cascode_l 1 $cascode_bottom] \
        {*}[mirror MP0 pmos pg pg vdd $sizes $mirror_w $pmos_stack] \
        {*}[mirror MP1 pmos gs pg vdd $sizes $mirror_w $pmos_stack] \
        {*}[mirror MP2 pmos ga pg vdd $sizes $mirror_w $pmos_stack]

    # Start the core from the zero-current state
    #
    # MSU pulls su high while the self-cascode's gate is low. MST then pulls
    # the PMOS diode down, so that the mirrors charge gs and ga, until MSD,
    # driven from gs, overcomes MSU. Sensing ga instead released MST at a few
    # nanoamps and left the core to creep up for 50 us.
    lappend devices {*}[::wurx::detector::stack MSU pmos su vss vdd vdd $pull_w $pull_l 1 $pull_stack] \
        [list MSD nmos {d su g gs s vss b vss} [list w $sense_w l $sense_l ng 1]] \
        [list MST nmos {d pg g su s vss b vss} [list w $kick_w l $kick_l ng 1]]

    # Mirror the outputs
    lappend devices {*}[mirror MPN pmos gn pg vdd $sizes $feed_w $pmos_stack] \
        {*}[mirror MND nmos gn gn vss $sizes $sink_w $nmos_stack]
    dict for {name kind} $outputs {
        set width [dict get $sizes ${name}_w]
        set device M[string toupper $name]
        if {$kind eq "source"} {
            lappend devices {*}[mirror $device pmos $name pg vdd $sizes $width $pmos_stack]
        } else {
            lappend devices {*}[mirror $device nmos $name gn vss $sizes $width $nmos_stack]
        }
    }

    # Time the acquisition window
    #
    # MPT charges CT from the core once it runs. The first inverter is long
    # to limit its current while CT crosses its threshold, and acq stays high
    # until then. MPT's fingers are 0.5 um wide, because with fingers of
    # 0.15 um the narrow-width effect made the window 18 % longer at 85 degC
    # and 17 % shorter at -40 degC than at 27 degC, against 12 % at 0.5 um.
    lappend devices {*}[::wurx::detector::stack MPT pmos tc pg vdd vdd $timer_w $timer_l 1 $timer_stack] \
        [list CT cap_cmim {c0 tc c1 vss} [list w $timer_cap_w l $timer_cap_l m 1]] \
        [list MTN1 nmos {d tn g tc s vss b vss} [list w $inverter_n_w l $inverter_l ng 1]] \
        [list MTP1 pmos {d tn g tc s vdd b vdd} [list w $inverter_p_w l $inverter_l ng 1]] \
        [list MTN2 nmos {d tb g tn s vss b vss} [list w $buffer_n_w l $buffer_l ng 1]] \
        [list MTP2 pmos {d tb g tn s vdd b vdd} [list w $buffer_p_w l $buffer_l ng 1]] \
        [list MTN3 nmos {d acq g tb s vss b vss} [list w $buffer_n_w l $buffer_l ng 1]] \
        [list MTP3 pmos {d acq g tb s vdd b vdd} [list w $buffer_p_w l $buffer_l ng 1]]
    return [dict create ports $ports devices $devices]
}

# Instantiate the cell
proc ::wurx::bias::instance {name netlist nets} {
    return [::wurx::instance $name $netlist wurx_bias $nets]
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
        } elseif {$name eq "ith"} {
            lappend lines "vsense_$name vth ${name}_port 0" "vthreshold vth 0 [held 0.55 $ramp]"
        } else {
            lappend lines "vsense_$name tail_$name ${name}_port 0" "vtail_$name tail_$name 0 [held 0.3 $ramp]"
        }
    }
    lappend lines [instance x1 $netlist $nets] \
        [::wurx::detector::instance xd $detector {vdd vdd vss 0 rf rf vref vref irep irep iload iload vd vd acq acq}]
    return $lines
}

# Measure the output currents
#
# Settle the cell from a supply ramp with a transient rather than solve an
# operating point, because from rest gmin and source stepping both failed at
# ss_cold. Give every node 1 fF, without which the time step collapsed at a
# tail source early in the ramp at tt and -40 degC.
proc ::wurx::bias::operating_point {header netlist detector supply folder} {
    variable settle
    set lines [load_lines $netlist $detector "pwl(0 0 10u $supply)" 1]
    lappend lines ".options reltol=1e-6 abstol=1e-14 vntol=1e-9 method=gear cshunt=1e-15" .control \
        "tran 0.2u $settle 0 1u" "let last = length(time) - 1"
    return [solve_outputs $header $netlist $detector $lines "\[last\]" $folder]
}

# Solve the output currents near the running state
#
# The start-up bench proves that the cell leaves rest, so the operating
# point begins where it runs. The inner nets are labelled in the layout.
proc ::wurx::bias::settled_point {header netlist detector folder} {
    set lines [load_lines $netlist $detector "{vdd}"]
    lappend lines ".nodeset v(x1.pg)=0.7 v(x1.gs)=0.9 v(x1.ga)=0.3 v(x1.su)=0 v(x1.tc)=1.2 v(x1.gn)=0.4" \
        ".options reltol=1e-6 abstol=1e-14 vntol=1e-9" .control op
    return [solve_outputs $header $netlist $detector $lines "" $folder]
}

# Read the output currents
#
# Print each current under a name of its own, because the initial transient
# solution lists the nodes, and a node is named like its port.
proc ::wurx::bias::solve_outputs {header netlist detector lines index folder} {
    variable outputs
    set figures {}
    dict for {name kind} $outputs {
        lappend lines "let current_$name = i(vsense_$name)$index" "echo current_$name = \$&current_$name"
        lappend figures current_$name
    }
    lappend lines "let supply_current = -i(vsupply_bias)$index" "echo supply_current = \$&supply_current" \
        "let replica_gate = v(irep)$index" "echo replica_gate = \$&replica_gate" .endc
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
# Settle the cell at 1.0, 1.2 and 1.3 V and print the largest change of an
# output from its value at 1.2 V.
proc ::wurx::bias::line {design corner header netlist detector folder} {
    set nominal [operating_point $header $netlist $detector 1.2 $folder/op-1v2]
    set figures {}
    foreach supply {1.0 1.3} {
        set moved [operating_point $header $netlist $detector $supply $folder/op-[string map {. v} $supply]]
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
# Stop 30 us after the window's limit, which leaves the feed time to take
# over the gate once the bypass opens. Give every node 10 fF, because with
# 1 fF the time step collapsed at rf as the bypass opened on the extracted
# cell at ss_cold and -40 degC, and looser tolerances or the trapezoidal
# rule moved the collapse to other corners. The extra capacitance lengthens
# the window by up to 7 %.
proc ::wurx::bias::ramp {header netlist detector folder} {
    variable outputs
    variable window_limit
    set stop [expr {$window_limit + 30e-6}]
    set lines [load_lines $netlist $detector "pwl(0 0 10u {vdd})" 1]
    set columns {}
    dict for {name kind} $outputs {
        lappend columns i(vsense_$name)
    }
    lappend columns v(acq) v(rf) v(vdd)
    lappend lines ".options reltol=1e-4 abstol=1e-14 vntol=1e-7 method=gear cshunt=1e-14" .control \
        "tran 0.1u $stop 0 0.5u" "wrdata ramp.txt [join $columns]" "echo ramped = 1" .endc
    set deck [::burlix::ngspice::deck "wurx_bias start-up" $header [list $netlist $detector [join $lines \n]]]
    ::burlix::ngspice::run $folder $deck {ramped}
    return [read_ramp [file join $folder ramp.txt]]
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

# Find the window's end and the reference's start
proc ::wurx::bias::window_times {names rows} {
    set last [lindex $rows end]
    set acq [expr {2 * [lsearch -exact $names acq] + 1}]
    set supply [expr {2 * [lsearch -exact $names supply] + 1}]
    set replica [expr {2 * [lsearch -exact $names irep] + 1}]
    set level [expr {0.5 * [lindex $last $supply]}]
    set high 0
    set window ""
    set reference ""
    foreach row $rows {
        if {$reference eq "" && abs([lindex $row $replica]) >= 0.5 * abs([lindex $last $replica])} {
            set reference [lindex $row 0]
        }
        if {[lindex $row $acq] > $level && [lindex $row 0] > 10e-6} { set high 1 }
        if {$high && [lindex $row $acq] < $level} {
            set window [lindex $row 0]
            break
        }
    }
    if {!$high} {
        error "burlix: acq was never high once the supply was up, so no acquisition window opened"
    }
    if {$window eq "" || $reference eq ""} {
        error "burlix: acq was still high when the run ended, so the window did not close"
    }
    return [list $window $reference]
}

# Find the start-up figures
#
# An output has started once it stays within 1 % of its final value. The
# window ends where acq falls through half the supply. The gate's time
# constant comes from the time its error against its value at the end of the
# run takes to fall from 20 mV to 2 mV within the window, because the first
# part follows the reference as it starts.
proc ::wurx::bias::startup_figures {names rows} {
    lassign [window_times $names $rows] window reference
    set closing ""
    foreach row $rows {
        if {[lindex $row 0] >= $window} break
        set closing $row
    }

    # Find each output's settling time
    #
    # Take each output's value just before the window ends as its final
    # one, because the edge of acq couples into the outputs for a few
    # nanoseconds, which is no part of the start.
    set started 0.0
    foreach name [lrange $names 0 end-3] {
        set column [expr {2 * [lsearch -exact $names $name] + 1}]
        set final [lindex $closing $column]
        if {abs($final) < 1e-12} {
            error "burlix: the $name current is [format %.3g $final] A when the window ends, so the cell never started"
        }
        set settled ""
        foreach row $rows {
            if {[lindex $row 0] >= $window} break
            set value [lindex $row $column]
            if {abs($value - $final) > 0.01 * abs($final)} { set settled "" } elseif {$settled eq ""} {
                set settled [lindex $row 0]
            }
        }
        set started [expr {max($started, $settled)}]
    }

    # Fit the gate's time constant
    set rf [expr {2 * [lsearch -exact $names gate] + 1}]
    set target [lindex $rows end $rf]
    set early ""
    set late ""
    foreach row $rows {
        set time [lindex $row 0]
        if {$time > $window || $time < $reference} continue
        set error [expr {abs([lindex $row $rf] - $target)}]
        if {$error > 20e-3} { set early "" ; set late "" ; continue }
        if {$early eq ""} { set early $time }
        if {$late eq "" && $error <= 2e-3} { set late $time }
    }
    if {$early eq "" || $late eq ""} {
        error "burlix: the gate did not settle from 20 mV to 2 mV of its value within the window"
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
    set detector build/netlist/wurx_detector.spice
    ::burlix::design::fresh $detector "make views rebuilds the schematic netlist"
    ::wurx::announce wurx_bias $name $corner
    ::wurx::detector::print [$name $design $corner $header $netlist [::burlix::read_text $detector] $folder]
}

# Run the mismatch bench
#
# Under sign-off each sample is its own run. On the plain path, draw the
# fixed seeds in turn and print their statistics.
proc ::wurx::bias::run_mismatch {design options} {
    variable seeds
    lassign [::burlix::command::cell_bench $design $options wurx_bias biasmismatch] corner header netlist folder
    set detector build/netlist/wurx_detector.spice
    ::burlix::design::fresh $detector "make views rebuilds the schematic netlist"
    set detector [::burlix::read_text $detector]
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

# Set the law study's candidates
#
# Each candidate is a reference core with its start-up. The fixed inversion
# level candidates differ in the pair's width, which sets how far it sits in
# weak inversion and so how closely its voltage follows absolute temperature,
# and in the length of MS1, which sets the core's current. The PTAT core
# drops the same pair's voltage on rppd segments of the detector's
# resistors, 24 of which make about 470 kOhm.
namespace eval ::wurx::bias {
    variable law_study {
        {ptat ptat {pair_w 4 pair_l 4 pair_stack 1 pair_fingers 8 segments 24}}
        {fixed_pair_0.15_bottom_8 cascode {pair_w 0.15 pair_l 10 pair_stack 1 cascode_bottom 8}}
        {fixed_pair_0.3_stack_2_bottom_8 cascode {pair_w 0.3 pair_l 10 pair_stack 2 cascode_bottom 8}}
        {fixed_pair_0.4_stack_2_bottom_4 cascode {pair_w 0.4 pair_l 10 pair_stack 2 cascode_bottom 4}}
        {fixed_pair_0.6_stack_2_bottom_4 cascode {pair_w 0.6 pair_l 10 pair_stack 2 cascode_bottom 4}}
        {fixed_pair_1.0_stack_2_bottom_4 cascode {pair_w 1.0 pair_l 10 pair_stack 2 cascode_bottom 4}}
    }
    variable resistor_area_um2 700
    variable core_ua {0.3 0.45}
    variable pair_sigma 0.015
    variable square_um2 0.34
}

# Write devices as SPICE lines
proc ::wurx::bias::spice_lines {devices} {
    set lines {}
    foreach device $devices {
        lassign $device name kind pins params
        switch -- $kind {
            nmos - pmos {
                set model [expr {$kind eq "nmos" ? "sg13_lv_nmos" : "sg13_lv_pmos"}]
                lappend lines "X$name [dict get $pins d] [dict get $pins g] [dict get $pins s] [dict get $pins b] $model w=[dict get $params w]u l=[dict get $params l]u ng=[dict get $params ng] m=1"
            }
            rppd {
                lappend lines "X$name [dict get $pins p] [dict get $pins m] 0 rppd w=[dict get $params w]u l=[dict get $params l]u m=1 b=0"
            }
            default {
                error "burlix: the law study draws no $kind ($name)"
            }
        }
    }
    return $lines
}

# Build a candidate core
#
# Read the current of MB, which both kinds share, through a zero-volt
# source in its drain.
proc ::wurx::bias::core_devices {kind sizes} {
    dict with sizes {}
    set core [dict get [cell $sizes] devices]
    set kept {}
    foreach device $core {
        set name [lindex $device 0]
        if {[regexp {^(MA\d*|MS1.*|MS2.*|MP0.*|MP1.*|MP2.*|MSU.*|MSD|MST)$} $name]} {
            lappend kept $device
        } elseif {[regexp {^MB\d*$} $name]} {
            if {[dict get [lindex $device 2] d] eq "pg"} {
                set device [lreplace $device 2 2 [dict replace [lindex $device 2] d sense]]
            }
            lappend kept $device
        }
    }
    if {$kind eq "cascode"} {
        return $kept
    }
    if {$kind ne "ptat"} {
        error "burlix: no reference core of the kind '$kind'"
    }

    # Swap the self-cascode for a resistor
    set swapped {}
    foreach device $kept {
        set name [lindex $device 0]
        if {[regexp {^(MS1|MS2|MP1)} $name]} continue
        if {$name eq "MSD"} {
            set device [list MSD nmos {d su g ga s vss b vss} [list w [expr {2 * $pair_w}] l $pair_l ng 2]]
        }
        lappend swapped $device
    }
    set length [expr {$segments * [dict get $::wurx::detector::sizes segment_l]}]
    lappend swapped [list RREF rppd {p x m vss} [list w [dict get $::wurx::detector::sizes resistor_w] l $length]]
    return $swapped
}

# Measure a candidate core
#
# Ramp the supply and read the currents once the core has settled, because
# an operating point from rest sent gmin stepping astray, and this way the
# study also starts every candidate. Load pg with 1 pF, about the gates of
# the output mirrors, and every node with 1 fF, without which the time step
# collapsed at pg early in the ramp at fs and -40 degC.
proc ::wurx::bias::core_current {kind sizes corner folder} {
    set vdd [dict get $corner vdd]
    set lines [concat [list "vsupply vdd 0 pwl(0 0 10u $vdd)" "vsense pg sense 0" "cmirrors pg vdd 1p"] \
        [string map {vss 0} [spice_lines [core_devices $kind $sizes]]]]
    lappend lines ".options reltol=1e-5 abstol=1e-14 vntol=1e-8 method=gear cshunt=1e-15" .control "tran 0.2u 100u 0 1u" \
        "let core = i(vsense)\[length(time) - 1\]" "echo core = \$&core" \
        "let total = -i(vsupply)\[length(time) - 1\]" "echo total = \$&total" .endc
    set deck [::burlix::ngspice::deck "reference core" [::burlix::kit::header $corner] [list [join $lines \n]]]
    return [::burlix::ngspice::run $folder $deck {core total}]
}

# Find the law at every corner and temperature
#
# Take each point's gm/ID from the replica stack itself, 1 mV either side of
# the law's gate voltage, to turn a current error into sweep steps.
proc ::wurx::bias::law_points {design temperatures folder} {
    set points {}
    foreach corner [::burlix::kit::corners [dict get $design limits]] {
        foreach temp $temperatures {
            lappend points [law_point $corner $temp $folder]
        }
    }
    return $points
}

proc ::wurx::bias::law_points_at {design corner_name temp folder} {
    set corner [::burlix::kit::corner [::burlix::kit::corners [dict get $design limits]] $corner_name]
    return [list [law_point $corner $temp $folder]]
}

proc ::wurx::bias::law_point {corner temp folder} {
    set sizes $::wurx::detector::sizes
    set shifted [::wurx::size::at_temperature $corner $temp]
    set name [dict get $shifted name]
    set law [dict get [::wurx::detector::bias_law $sizes [list $shifted] $folder/law] $name]
    set vgs [dict get $law vgs]
    set replica [::wurx::detector::replica_conductance $shifted $sizes $vgs $folder/gm-$name]
    return [dict create corner [dict get $corner name] temp $temp limits $shifted \
        replica [dict get $law replica] load [dict get $law load] vgs $vgs \
        gm_id [expr {[dict get $replica conductance] / [dict get $replica current]}]]
}

# Fit a candidate's scale to the law
#
# Choose the scale that makes the largest error in sweep steps least, and
# return it with the errors.
proc ::wurx::bias::fit_scale {currents laws gm_ids} {
    variable step
    if {[llength $currents] == 0 || [llength $currents] != [llength $laws] || [llength $laws] != [llength $gm_ids]} {
        error "burlix: the law fit needs one current, law and gm/ID for every point"
    }
    set offsets {}
    set slopes {}
    foreach current $currents law $laws gm_id $gm_ids {
        foreach {what value} [list "a core current" $current "a law current" $law "a gm/ID" $gm_id] {
            if {[::burlix::measure::finite $what $value] <= 0} {
                error "burlix: $what of $value is not positive"
            }
        }
        lappend offsets [expr {log($current / $law)}]
        lappend slopes [expr {$gm_id * $step}]
    }

    # Search the convex worst error
    set low [expr {-[tcl::mathfunc::max {*}$offsets] - 1.0}]
    set high [expr {-[tcl::mathfunc::min {*}$offsets] + 1.0}]
    for {set pass 0} {$pass < 200} {incr pass} {
        set left [expr {$low + ($high - $low) / 3}]
        set right [expr {$high - ($high - $low) / 3}]
        if {[worst_steps $left $offsets $slopes] <= [worst_steps $right $offsets $slopes]} {
            set high $right
        } else {
            set low $left
        }
    }
    set shift [expr {($low + $high) / 2}]
    set errors [lmap offset $offsets slope $slopes {expr {($shift + $offset) / $slope}}]
    return [dict create scale [expr {exp($shift)}] worst [worst_steps $shift $offsets $slopes] steps $errors]
}

proc ::wurx::bias::worst_steps {shift offsets slopes} {
    set worst 0.0
    foreach offset $offsets slope $slopes {
        set worst [expr {max($worst, abs(($shift + $offset) / $slope))}]
    }
    return $worst
}

# Run the law study
#
# Scale every candidate to the law as its output mirror would, and add the
# sum of the PTAT core and the best fixed-level core with the weight that
# fits best. A candidate fits when its resistor stays within the plan's
# allowance for the reference resistor, its core draws 0.3 to 0.45 uA, and
# the pair's mismatch moves its voltage by at most 1.5 % (1 sigma), which
# moves the core's current by about twice that. The upper bound leaves the
# rest of the cell's 0.6 uA to the NMOS mirror, the threshold and the timer.
# The lower bound is there because cores of 0.17 uA track the law as well
# but charge the self-cascode's gate so slowly that they took over 50 us to
# start.
proc ::wurx::bias::study_laws {points sizes folder} {
    variable law_study
    variable resistor_area_um2
    variable square_um2
    variable core_ua
    variable pair_sigma
    set laws [lmap point $points {dict get $point replica}]
    set gm_ids [lmap point $points {dict get $point gm_id}]
    set rows {}
    foreach candidate $law_study {
        lassign $candidate name kind changes
        set trial [dict merge $sizes $changes]
        puts "burlix: law study of $name"
        set currents {}
        set totals {}
        foreach point $points {
            set found [core_current $kind $trial [dict get $point limits] \
                $folder/$name-[dict get $point corner]-[dict get $point temp]]
            lappend currents [dict get $found core]
            lappend totals [dict get $found total]
        }
        set area 0.0
        if {[dict exists $trial segments]} {
            set area [expr {[dict get $trial segments] * [dict get $::wurx::detector::sizes segment_l]
                / [dict get $::wurx::detector::sizes resistor_w] * $square_um2}]
        }
        set fit [fit_scale $currents $laws $gm_ids]
        set total [expr {1e6 * [tcl::mathfunc::max {*}$totals]}]
        set mismatch [pair_mismatch $trial]
        lappend rows [dict merge $fit [dict create name $name kind $kind sizes $trial currents $currents \
            core_ua $total resistor_um2 $area pair_mismatch $mismatch \
            fits [expr {$area <= $resistor_area_um2 && $total >= [lindex $core_ua 0] && $total <= [lindex $core_ua 1]
                && $mismatch <= $pair_sigma}]]]
    }

    # Weigh the sum of two cores
    set ptat [lindex $rows 0]
    set best ""
    foreach row [lrange $rows 1 end] {
        if {$best eq "" || [dict get $row worst] < [dict get $best worst]} { set best $row }
    }
    set sum ""
    for {set k -10} {$k <= 20} {incr k} {
        set weight [expr {$k / 10.0}]
        set mixed [lmap a [dict get $best currents] b [dict get $ptat currents] \
            {expr {$a / [dict get $best scale] + $weight * $b / [dict get $ptat scale]}}]
        if {[tcl::mathfunc::min {*}$mixed] <= 0} continue
        set fit [fit_scale $mixed $laws $gm_ids]
        if {$sum eq "" || [dict get $fit worst] < [dict get $sum worst]} {
            set sum [dict merge $fit [dict create weight $weight]]
        }
    }
    set core [expr {[dict get $best core_ua] + [dict get $ptat core_ua]}]
    set mismatch [expr {max([dict get $best pair_mismatch], [dict get $ptat pair_mismatch])}]
    lappend rows [dict merge $sum [dict create name "sum of [dict get $best name] and ptat" kind sum \
        sizes [dict get $best sizes] currents {} core_ua $core resistor_um2 [dict get $ptat resistor_um2] \
        pair_mismatch $mismatch \
        fits [expr {[dict get $ptat resistor_um2] <= $resistor_area_um2 && $core >= [lindex $core_ua 0]
            && $core <= [lindex $core_ua 1] && $mismatch <= $pair_sigma}]]]
    return $rows
}

# Find the pair's voltage mismatch
#
# Divide the pair's threshold mismatch by its voltage in weak inversion,
# n Ut ln(K) with n of 1.3 at 27 degC.
proc ::wurx::bias::pair_mismatch {sizes} {
    dict with sizes {}
    set threshold [::wurx::size::coefficient sg13g2_lv_nmos_delvto_mm]
    set single [expr {$pair_w * $pair_l * $pair_stack}]
    set spread [expr {$threshold * sqrt(1.0 / $single + 1.0 / ($single * $pair_fingers))}]
    return [expr {$spread / (1.3 * 0.025865 * log($pair_fingers))}]
}

# Choose the law of least error
proc ::wurx::bias::choose_law {rows} {
    set best ""
    foreach row $rows {
        if {![dict get $row fits]} continue
        if {$best eq "" || [dict get $row worst] < [dict get $best worst]} { set best $row }
    }
    if {$best eq ""} {
        error "burlix: no reference core fits the resistor allowance"
    }
    return $best
}

# Find a mirror's mismatch
#
# Sum the threshold and current-factor terms of the input and the output
# device, with the kit's coefficients and the input's gm/ID.
proc ::wurx::bias::mirror_sigma {device gm_id input_um2 output_um2} {
    set threshold [::wurx::size::coefficient sg13g2_lv_${device}_delvto_mm]
    set factor [::wurx::size::coefficient sg13g2_lv_${device}_factuo_mm]
    foreach area [list $input_um2 $output_um2] {
        if {[::burlix::measure::finite "a mirror's area" $area] <= 0} {
            error "burlix: a mirror's area of $area um² is not positive"
        }
    }
    set spread [expr {1.0 / $input_um2 + 1.0 / $output_um2}]
    return [expr {sqrt((($gm_id * $threshold) ** 2 + $factor ** 2) * $spread)}]
}

# Read gm/ID at a current density
proc ::wurx::bias::density_gm_id {table l vds density} {
    set step [dict get $table vgs_step]
    set previous ""
    for {set k 1} {$k < [dict get $table count]} {incr k} {
        set vgs [expr {$k * $step}]
        set value [::burlix::table::lookup $table id_w $l $vds $vgs]
        if {$previous ne "" && $previous < $density && $value >= $density} {
            return [::burlix::table::lookup $table gm_id $l $vds $vgs]
        }
        set previous $value
    }
    error "burlix: the table does not reach [format %.3g $density] A/um at L = $l um"
}

# Choose a mirror's stack
#
# Take the least stack of 10 um fingers that keeps every output within the
# mismatch target, because a longer stack lowers gm/ID as well as adding area.
proc ::wurx::bias::mirror_stack {table device input_w current outputs} {
    variable mirror_sigma
    set length [dict get $::wurx::bias::sizes mirror_l]
    foreach stack {1 2 3 5} {
        set l [expr {$length * $stack}]
        set gm_id [density_gm_id $table $l 0.5 [expr {$current / $input_w}]]
        set worst 0.0
        dict for {name width} $outputs {
            set sigma [mirror_sigma [string range $device end-3 end] $gm_id [expr {$input_w * $l}] [expr {$width * $l}]]
            set worst [expr {max($worst, $sigma)}]
        }
        if {$worst <= $mirror_sigma} {
            return [dict create stack $stack gm_id $gm_id sigma $worst]
        }
    }
    error "burlix: no stack of up to five fingers brings the $device mirror within [expr {100 * $mirror_sigma}] % (it gives [format %.2f [expr {100 * $worst}]] %)"
}

# Name a corner and temperature
proc ::wurx::bias::point_key {corner temp} {
    return [list $corner [format %g [::burlix::measure::finite "a temperature" $temp]]]
}

# Center the threshold in the budget's window
#
# Give each point the threshold current that the core delivers there,
# through a threshold resistor matched to the detector's transresistance,
# and choose the typical current that keeps the least log margin to either
# edge of the window greatest.
proc ::wurx::bias::threshold_current {results points cores typical} {
    set ratios {}
    foreach result $results {
        set key [point_key [dict get $result corner] [dict get $result temp]]
        foreach name {core transresistance} source [list $cores $points] {
            if {![dict exists $source $key]} {
                error "burlix: the threshold has no $name at [join $key {, }] degC"
            }
        }
        set per_amp [expr {[dict get $points $key] * [dict get $cores $key] / $typical / [dict get $result S_v]}]
        lappend ratios [list $per_amp [dict get $result window_low] [dict get $result window_high]]
    }
    set low 1e-12
    set high 1e-3
    for {set pass 0} {$pass < 200} {incr pass} {
        set middle [expr {sqrt($low * $high)}]
        set below ""
        set above ""
        foreach ratio $ratios {
            lassign $ratio per_amp window_low window_high
            set value [expr {$middle * $per_amp}]
            set under [expr {log($value / $window_low)}]
            set over [expr {log($window_high / $value)}]
            if {$below eq "" || $under < $below} { set below $under }
            if {$above eq "" || $over < $above} { set above $over }
        }
        if {$below < $above} { set low $middle } else { set high $middle }
    }
    return [dict create current $middle margin [expr {min($below, $above)}]]
}

# Netlist a trial cell
proc ::wurx::bias::variant_netlist {sizes folder} {
    return [::wurx::trial_netlist wurx_bias [cell $sizes] "wurx_bias sizing trial" $folder]
}

# Size the timer's capacitor
#
# The window grows with the capacitor, so scale its area from a trial ramp
# at tt until a ramp lands within 5 % of the target. Lengthen the charging
# stack where the capacitor would outgrow the 30 um sides that the kit's
# generator draws.
proc ::wurx::bias::size_timer {sizes target corner detector folder} {
    variable timer_side
    set header [::burlix::kit::header $corner]
    for {set pass 1} {$pass <= 6} {incr pass} {
        lassign [ramp $header [variant_netlist $sizes $folder/netlist-$pass] $detector $folder/ramp-$pass] names rows
        lassign [window_times $names $rows] window start
        puts [format "burlix: timer pass %d gives %.1f us with %.1f um sides" $pass [expr {1e6 * $window}] \
            [dict get $sizes timer_cap_w]]
        if {abs($window - $target) <= 0.05 * $target} {
            return [dict create sizes $sizes window_us [expr {1e6 * $window}]]
        }
        set area [expr {[dict get $sizes timer_cap_w] ** 2 * ($target - $start) / ($window - $start)}]
        set stack [dict get $sizes timer_stack]
        while {sqrt($area) > $timer_side && $stack < 32} {
            set stack [expr {2 * $stack}]
            set area [expr {$area / 2}]
        }
        set side [expr {round(2.0 * sqrt($area)) / 2.0}]
        if {$side < 7 || $side > $timer_side} {
            error "burlix: the timer needs a capacitor of $side um sides, outside 7 to $timer_side um"
        }
        dict set sizes timer_stack $stack
        dict set sizes timer_cap_w $side
        dict set sizes timer_cap_l $side
    }
    error [format "burlix: six passes left the timer at %.1f us against %.1f us" [expr {1e6 * $window}] \
        [expr {1e6 * $target}]]
}

# Size the cell
#
# Choose the reference core by the law study, scale each output from its
# current at tt, choose the mirrors' stacks and the timer, and check the
# currents at every point of the budget.
proc ::wurx::bias::size_cell {design points results plan folder} {
    variable outputs
    variable timer_start
    variable window_limit
    set base $::wurx::bias::sizes
    set corners [::burlix::kit::corners [dict get $design limits]]
    set typical_corner [::burlix::kit::corner $corners tt]

    # Study the law
    set laws [law_points $design $::wurx::size::temperatures $folder/law]
    set rows [study_laws $laws $base $folder/study]
    set best [choose_law $rows]
    set sizes [dict merge [dict get $best sizes] $timer_start]
    foreach key {segments} { dict unset sizes $key }
    set cores {}
    set typical ""
    set law_typical ""
    foreach point $laws current [dict get $best currents] {
        dict set cores [point_key [dict get $point corner] [dict get $point temp]] $current
        if {[dict get $point corner] eq "tt" && [dict get $point temp] == 27} {
            set typical $current
            set law_typical $point
        }
    }
    puts [format "burlix: chose the %s core, %.2f sweep steps at worst, %.1f nA at tt" \
        [dict get $best name] [dict get $best worst] [expr {1e9 * $typical}]]

    # Scale the outputs
    set replica [expr {[dict get $best scale] * $typical}]
    set targets [dict create irep $replica \
        iload [expr {$replica * [dict get $law_typical load] / [dict get $law_typical replica]}]]
    set transresistances {}
    foreach point $points {
        dict set transresistances [point_key [dict get $point corner] [dict get $point temp]] \
            [dict get $point transresistance]
    }
    set threshold [threshold_current $results $transresistances $cores $typical]
    dict set targets ith [dict get $threshold current]
    dict for {name current} [dict get $plan outputs] { dict set targets $name $current }
    set unit [dict get $sizes mirror_w]
    set feed [expr {$typical * [dict get $sizes feed_w] / $unit}]
    set sink_w [dict get $sizes sink_w]
    set pmos_outputs {}
    set nmos_outputs {}
    dict for {name kind} $outputs {
        if {$kind eq "source"} {
            dict set sizes ${name}_w [format %.3f [expr {$unit * [dict get $targets $name] / $typical}]]
            dict set pmos_outputs $name [dict get $sizes ${name}_w]
        } else {
            dict set sizes ${name}_w [format %.3f [expr {$sink_w * [dict get $targets $name] / $feed}]]
            dict set nmos_outputs $name [dict get $sizes ${name}_w]
        }
    }
    dict set pmos_outputs feed [dict get $sizes feed_w]

    # Stack the mirrors
    set table_path [::burlix::table::file_name build/tables sg13_lv_pmos tt]
    set pmos [mirror_stack [::burlix::table::load $table_path] sg13_lv_pmos $unit $typical $pmos_outputs]
    set table_path [::burlix::table::file_name build/tables sg13_lv_nmos tt]
    set nmos [mirror_stack [::burlix::table::load $table_path] sg13_lv_nmos $sink_w $feed $nmos_outputs]
    dict set sizes pmos_stack [dict get $pmos stack]
    dict set sizes nmos_stack [dict get $nmos stack]

    # Trim the outputs at tt
    #
    # Correct each width by its current at tt, because an output's drain
    # voltage differs from its diode's and moved the replica by 1.5 steps.
    set detector [::burlix::read_text build/netlist/wurx_detector.spice]
    set trim [operating_point [::burlix::kit::header $typical_corner] \
        [variant_netlist $sizes $folder/trim-netlist] $detector "{vdd}" $folder/trim]
    dict for {name kind} $outputs {
        set measured [::burlix::measure::finite "the $name current at tt" [dict get $trim $name]]
        dict set sizes ${name}_w [format %.3f [expr {[dict get $sizes ${name}_w] * [dict get $targets $name] / $measured}]]
    }

    # Size the timer
    set longest 0.0
    foreach point $laws {
        set law [dict create vgs [dict get $point vgs]]
        set longest [expr {max($longest, [::wurx::detector::acquisition_time [dict get $point limits] \
            $::wurx::detector::sizes $law $folder/acquisition-[dict get $point corner]-[dict get $point temp]])}]
    }
    set target [expr {sqrt($longest * $window_limit)}]
    set timer [size_timer $sizes $target $typical_corner $detector $folder/timer]
    set sizes [dict get $timer sizes]

    # Centre the replica on the law
    #
    # Fit the replica's scale again on the whole cell at every point, and
    # move the load with it, because the mirrors' drain voltages shift the
    # delivered currents from the core's by a few percent.
    set checks [check_points $sizes $laws $detector $folder/first]
    set fit [fit_scale [lmap check $checks {dict get $check found irep}] \
        [lmap point $laws {dict get $point replica}] [lmap point $laws {dict get $point gm_id}]]
    foreach name {irep iload} {
        dict set sizes ${name}_w [format %.3f [expr {[dict get $sizes ${name}_w] * [dict get $fit scale]}]]
    }
    set checks [check_points $sizes $laws $detector $folder/check]
    check_supply $checks [dict get $plan currents bias]
    return [dict create sizes $sizes targets $targets rows $rows best $best pmos $pmos nmos $nmos \
        threshold $threshold longest_s $longest target_s $target window_us [dict get $timer window_us] checks $checks]
}

# Write the chosen sizes
proc ::wurx::bias::size_text {bias} {
    set lines [list "# Bias size" "#" \
        "# Generated by bin/burlix size from the bias law study and the chain budget." \
        "# Run make size to renew it, rather than editing it." "" \
        "namespace eval ::wurx::bias \{" "    variable choice \{"]
    set sizes [dict get $bias sizes]
    foreach key {pair_w pair_l pair_fingers pair_stack cascode_top cascode_bottom pmos_stack nmos_stack feed_w
            sink_w irep_w iload_w ith_w iamp1_w iamp2_w icomp_w icanc_w timer_stack timer_cap_w timer_cap_l} {
        lappend lines "        $key [dict get $sizes $key]"
    }
    lappend lines "    \}" "    variable targets \{"
    dict for {name current} [dict get $bias targets] {
        if {$name in {irep iload}} continue
        lappend lines [format "        %s %.4g" $name $current]
    }
    lappend lines "    \}" "\}"
    return "[join $lines \n]\n"
}

# Write the sizing's document table
proc ::wurx::bias::write_table {path bias} {
    set best [dict get $bias best]
    set lines [list ".. Generated by bin/burlix size from the bias law study and the chain budget." "" \
        ".. list-table::" "   :header-rows: 1" "" "   * - Reference core" "     - Largest error" \
        "     - Core supply at worst" "     - Resistor area" "     - Pair mismatch" "     - Fits"]
    foreach row [dict get $bias rows] {
        set mark [expr {[dict get $row name] eq [dict get $best name] ? " (chosen)" : ""}]
        lappend lines "   * - [string map {_ { }} [dict get $row name]]$mark" \
            [format "     - %.2f steps" [dict get $row worst]] \
            [format "     - %.3f uA" [dict get $row core_ua]] \
            [format "     - %.0f um²" [dict get $row resistor_um2]] \
            [format "     - %.2f %%" [expr {100 * [dict get $row pair_mismatch]}]] \
            "     - [expr {[dict get $row fits] ? "yes" : "no"}]"
    }
    lappend lines "" ".. list-table::" "   :header-rows: 1" "" "   * - Corner" "     - Temperature" \
        "     - Replica" "     - Error" "     - Load" "     - Threshold" "     - Cell supply"
    foreach check [dict get $bias checks] {
        set found [dict get $check found]
        lappend lines "   * - [dict get $check corner]" "     - [dict get $check temp] degC" \
            [format "     - %.1f nA" [expr {1e9 * [dict get $found irep]}]] \
            [format "     - %+.2f steps" [dict get $check steps]] \
            [format "     - %.1f nA" [expr {1e9 * [dict get $found iload]}]] \
            [format "     - %.1f nA" [expr {1e9 * [dict get $found ith]}]] \
            [format "     - %.3f uA" [expr {1e6 * [dict get $check supply]}]]
    }
    lappend lines "" ".. list-table::" "   :header-rows: 1" "" "   * - Threshold at tt" \
        "     - Least margin to the budget's window" "     - Timer window at tt" "     - Longest ten gate time constants" \
        [format "   * - %.1f nA" [expr {1e9 * [dict get $bias threshold current]}]] \
        [format "     - %.1f dB" [expr {20 * log10(exp([dict get $bias threshold margin]))}]] \
        [format "     - %.1f us" [dict get $bias window_us]] \
        [format "     - %.1f us" [expr {1e6 * [dict get $bias longest_s]}]]
    lappend lines "" ".. list-table::" "   :header-rows: 1" "" "   * - Mirror" "     - Stack" \
        "     - gm/ID at the input" "     - Largest mismatch" \
        "   * - PMOS" "     - [dict get $bias pmos stack] x 10 um" \
        [format "     - %.1f /V" [dict get $bias pmos gm_id]] [format "     - %.2f %%" [expr {100 * [dict get $bias pmos sigma]}]] \
        "   * - NMOS" "     - [dict get $bias nmos stack] x 10 um" \
        [format "     - %.1f /V" [dict get $bias nmos gm_id]] [format "     - %.2f %%" [expr {100 * [dict get $bias nmos sigma]}]]
    ::burlix::write_text $path "[join $lines \n]\n"
}

# Build the operating-point bench
#
# Hold the replica's port at its gate voltage at tt and every sink at a
# typical node voltage, so that the datasheet reads each output alone. Ramp
# them all with the supply, as the currents bench does.
proc ::wurx::bias::op_bench {sizes} {
    set sources {
        {VDD vsource {p vdd m 0} {value "pwl(0 0 10u {vdd})"}}
        {VREP vsource {p irep m 0} {value "pwl(0 0 10u 0.47)"}}
        {VLOAD vsource {p iload m 0} {value "pwl(0 0 10u 0.7)"}}
        {VTH vsource {p ith m 0} {value "pwl(0 0 10u 0.55)"}}
        {VAMP1 vsource {p iamp1 m 0} {value "pwl(0 0 10u 0.3)"}}
        {VAMP2 vsource {p iamp2 m 0} {value "pwl(0 0 10u 0.3)"}}
        {VCOMP vsource {p icomp m 0} {value "pwl(0 0 10u 0.3)"}}
        {VCANC vsource {p icanc m 0} {value "pwl(0 0 10u 0.3)"}}
    }
    set pins {vdd vdd vss 0 irep irep iload iload ith ith iamp1 iamp1 iamp2 iamp2 icomp icomp icanc icanc acq acq}
    return [dict create cell wurx_bias sources $sources pins $pins \
        control bench/wurx_bias_op.ctl \
        figures {irep_ua iload_ua ith_ua iamp1_ua iamp2_ua icomp_ua icanc_ua idd_ua acq_v} \
        results [op_results]]
}

# Express CACE results in SI
proc ::wurx::bias::op_results {} {
    variable targets
    set results [dict create irep {1e-6 * irep_ua} iload {1e-6 * iload_ua} supply {1e-6 * (idd_ua - irep_ua + ith_ua)} acq acq_v]
    foreach name {ith iamp1 iamp2 icomp icanc} {
        dict set results $name "1e-6 * ${name}_ua"
        dict set results ${name}_error "1e-6 * ${name}_ua / [dict get $targets $name] - 1"
    }
    return $results
}

# Run the cell at every point
proc ::wurx::bias::check_points {sizes laws detector folder} {
    set netlist [variant_netlist $sizes $folder/netlist]
    set checks {}
    foreach point $laws {
        set corner [dict get $point limits]
        set found [operating_point [::burlix::kit::header $corner] $netlist $detector "{vdd}" \
            $folder/[dict get $point corner]-[dict get $point temp]]
        set supply [own_supply $found]
        lappend checks [dict create corner [dict get $point corner] temp [dict get $point temp] \
            supply $supply steps [replica_steps [dict get $found vreplica] $point] found $found]
    }
    return $checks
}

# Refuse a cell above its budget
#
# Name the point of largest supply current, so that the refusal says where
# the budget is short.
proc ::wurx::bias::check_supply {checks limit} {
    set worst ""
    foreach check $checks {
        ::burlix::measure::finite "the cell's supply current" [dict get $check supply]
        if {$worst eq "" || [dict get $check supply] > [dict get $worst supply]} { set worst $check }
    }
    if {$worst eq ""} {
        error "burlix: the bias cell's supply current was checked at no point"
    }
    if {[dict get $worst supply] > $limit} {
        error [format "burlix: the bias cell draws %.3f uA at %s, %s degC, above the budget's %.3f uA" \
            [expr {1e6 * [dict get $worst supply]}] [dict get $worst corner] [dict get $worst temp] \
            [expr {1e6 * $limit}]]
    }
    return [dict get $worst supply]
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
    lassign [::wurx::signoff_logs $runs wurx_bias biasstart $points {startup_us window_us gate_tau_us gate_taus}] - starts
    lassign [::wurx::signoff_logs $runs wurx_bias biascur $points {replica_steps supply_ua irep_na iload_na ith_na}] - currents
    set rows {}
    foreach point $points {
        set start [dict get $starts $point]
        set found [dict get $currents $point]
        lappend rows [list $point [format "%.1f us" [dict get $start startup_us]] \
            [format "%.1f us" [dict get $start window_us]] [format "%.2f us" [dict get $start gate_tau_us]] \
            [format %.1f [dict get $start gate_taus]] [format %+.2f [dict get $found replica_steps]] \
            [format "%.1f nA" [dict get $found irep_na]] [format "%.1f nA" [dict get $found iload_na]] \
            [format "%.1f nA" [dict get $found ith_na]] [format "%.3f uA" [dict get $found supply_ua]]]
    }
    set path [file join $folder bias_signoff.rst]
    ::burlix::write_text $path [::wurx::detector::table \
        "bin/burlix report-signoff, from the biasstart and biascur logs of signoff run signoff/wurx.toml on the extracted cell" \
        {Run {Start-up} Window {Gate time constant} {Window in time constants} {Replica error in steps} \
            Replica Load Threshold {Cell supply}} $rows]
    puts "burlix: wrote $path"
}
